* Reset and ready prologue

* rst_n is released in the first hold, so with speed high the mode register takes it at the
* third rising clk edge and ready rises 32 samples later, at 7.0 us. The measured record starts
* at t0 with the sources that a deck delays by td={t0}, in series with vclkp.
.param t0=7.4u
vclkp clkp 0 pulse(0 {vdd} 0 0.5n 0.5n 99.5n 200n 37)
vrst rsts 0 pwl(0 0 150n 0 151n {vdd})
rrst rsts rst_n 1k
cready ready 0 5f
