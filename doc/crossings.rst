Crossings
=========

The five sign-off corners pair the slow process with the low supply and the fast process with the high supply. This page holds one run of the track-and-hold's shortest testbenches (function, settle_fast, settle_slow, droop, loop_fast, loop_slow) at the crossings of the supply, temperature and process ranges that those corners leave out. Every transistor corner of the PDK (tt, ss, ff, sf and fs) is run at both supply ends (1.62 and 1.98 V) and both temperature ends (-40 and 105 C), first with typical resistors and capacitors and then with both at their high and at their low end.

Each case is one ``signoff sim`` run on the schematic with one ngspice thread, in a folder of its own under ``build/crossings/runs``. The cases run on a copy of the project, so edits made during the run cannot reach them. Each figure is judged against every row of the sign-off configuration that uses it. A case that crashed or gave no figure is a miss, and a case that signoff refused is not run.

You run the set with ``make crossings``, which copies the work tree, or with ``python3 tools/crossings.py --commit REV`` for a commit, and ``--table-only`` rewrites this page from the last results. Run it once before the corners count as closed, and keep each case that misses as a project row or list it as pending. The rows function_tt and droop bind only at their named corners in sign-off, so here they show how far from those corners their figures hold.

Run
---

The table comes from commit befee30. It was made by this command:

::

   python3 tools/crossings.py --jobs 4 --commit befee30

Of 360 cases, 342 met every row, 18 missed at least one and 0 were not run.

Misses
------

===========  =======  =======  =======  ========  =============  ========  ===============  ======  =========================================================================================================================================================================
Bench        Process  R and C  vdd (V)  Temp (C)  Row            Value     Limit            Status  Reason
===========  =======  =======  =======  ========  =============  ========  ===============  ======  =========================================================================================================================================================================
settle_fast  fs       typical  1.62     105       settle_fast    1.763     at most 0.5 mV   missed  outside the limit
settle_fast  fs       typical  1.98     105       settle_fast    1.196     at most 0.5 mV   missed  outside the limit
settle_fast  ff       high     1.62     -40       settle_fast    0.01032   at most 0.5 mV   missed  signoff judged no figure: error_mv is 0.01032 against at most 0.5 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["error_mv"]
settle_fast  ff       high     1.62     105       settle_fast    0.7133    at most 0.5 mV   missed  outside the limit
settle_fast  fs       high     1.62     105       settle_fast    8.214     at most 0.5 mV   missed  outside the limit
settle_fast  fs       high     1.98     105       settle_fast    5.794     at most 0.5 mV   missed  outside the limit
droop        fs       typical  1.62     105       droop          1.754     at most 0.25 mV  missed  outside the limit
droop        fs       typical  1.98     105       droop          1.188     at most 0.25 mV  missed  outside the limit
droop        ss       high     1.62     105       droop          0.007698  at most 0.25 mV  missed  signoff judged no figure: droop_mv is 0.007698 against at most 0.25 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["droop_mv"]
droop        ff       high     1.62     105       droop          0.7124    at most 0.25 mV  missed  outside the limit
droop        ff       high     1.98     105       droop          0.3893    at most 0.25 mV  missed  outside the limit
droop        fs       high     1.62     105       droop          8.211     at most 0.25 mV  missed  outside the limit
droop        fs       high     1.98     105       droop          5.789     at most 0.25 mV  missed  outside the limit
loop_fast    fs       low      1.62     105       pm_hold_fast   none      at least 55 deg  missed  signoff judged no figure: the post of bench loop_fast exited with 1: error: op_hold_0.85.dat: gate_flip_v is 0.395 V, so the switch is off at the operating point
loop_fast    fs       low      1.62     105       pm_track_fast  none      at least 45 deg  missed  signoff judged no figure: the post of bench loop_fast exited with 1: error: op_hold_0.85.dat: gate_flip_v is 0.395 V, so the switch is off at the operating point
loop_fast    fs       low      1.98     105       pm_hold_fast   none      at least 55 deg  missed  signoff judged no figure: the post of bench loop_fast exited with 1: error: op_hold_1.2.dat: gate_flip_v is 0.411 V, so the switch is off at the operating point
loop_fast    fs       low      1.98     105       pm_track_fast  none      at least 45 deg  missed  signoff judged no figure: the post of bench loop_fast exited with 1: error: op_hold_1.2.dat: gate_flip_v is 0.411 V, so the switch is off at the operating point
loop_slow    fs       typical  1.62     105       pm_hold_slow   none      at least 55 deg  missed  signoff judged no figure: the post of bench loop_slow exited with 1: error: op_track.dat: gate_sample_v is 0.31 V, so the switch is off at the operating point
loop_slow    fs       typical  1.62     105       pm_track_slow  none      at least 45 deg  missed  signoff judged no figure: the post of bench loop_slow exited with 1: error: op_track.dat: gate_sample_v is 0.31 V, so the switch is off at the operating point
loop_slow    fs       typical  1.98     105       pm_hold_slow   none      at least 55 deg  missed  signoff judged no figure: the post of bench loop_slow exited with 1: error: op_hold_1.2.dat: gate_flip_v is 0.412 V, so the switch is off at the operating point
loop_slow    fs       typical  1.98     105       pm_track_slow  none      at least 45 deg  missed  signoff judged no figure: the post of bench loop_slow exited with 1: error: op_hold_1.2.dat: gate_flip_v is 0.412 V, so the switch is off at the operating point
loop_slow    fs       high     1.98     105       pm_hold_slow   none      at least 55 deg  missed  signoff judged no figure: the post of bench loop_slow exited with 1: error: op_hold_1.2.dat: gate_flip_v is 0.412 V, so the switch is off at the operating point
loop_slow    fs       high     1.98     105       pm_track_slow  none      at least 45 deg  missed  signoff judged no figure: the post of bench loop_slow exited with 1: error: op_hold_1.2.dat: gate_flip_v is 0.412 V, so the switch is off at the operating point
===========  =======  =======  =======  ========  =============  ========  ===============  ======  =========================================================================================================================================================================

Cases
-----

function
~~~~~~~~

===========  =========  ==============
Row          Figure     Limit
===========  =========  ==============
function_tt  error_mv   at most 12 mV
function     error_mv   at most 12 mV
memory       memory_mv  at most 0.1 mV
===========  =========  ==============

=======  =======  =======  ========  ========  =========  ======
Process  R and C  vdd (V)  Temp (C)  error_mv  memory_mv  Status
=======  =======  =======  ========  ========  =========  ======
tt       typical  1.62     -40       1.934     0.02905    met
tt       typical  1.62     105       2.03      0.041      met
tt       typical  1.98     -40       2.829     0.02876    met
tt       typical  1.98     105       2.939     0.0398     met
ss       typical  1.62     -40       1.83      0.02939    met
ss       typical  1.62     105       1.972     0.03977    met
ss       typical  1.98     -40       2.717     0.02881    met
ss       typical  1.98     105       2.867     0.03876    met
ff       typical  1.62     -40       2.044     0.02824    met
ff       typical  1.62     105       2.098     0.04181    met
ff       typical  1.98     -40       2.944     0.0285     met
ff       typical  1.98     105       3.016     0.04055    met
sf       typical  1.62     -40       1.991     0.02932    met
sf       typical  1.62     105       2.119     0.0392     met
sf       typical  1.98     -40       2.883     0.02852    met
sf       typical  1.98     105       3.02      0.03805    met
fs       typical  1.62     -40       1.882     0.02811    met
fs       typical  1.62     105       2.353     0.04517    met
fs       typical  1.98     -40       2.78      0.02854    met
fs       typical  1.98     105       3.285     0.04024    met
tt       high     1.62     -40       1.727     0.02611    met
tt       high     1.62     105       1.808     0.03743    met
tt       high     1.98     -40       2.521     0.02313    met
tt       high     1.98     105       2.614     0.03571    met
tt       low      1.62     -40       2.184     0.03239    met
tt       low      1.62     105       2.298     0.04277    met
tt       low      1.98     -40       3.201     0.03137    met
tt       low      1.98     105       3.333     0.04201    met
ss       high     1.62     -40       1.634     0.0241     met
ss       high     1.62     105       1.754     0.04255    met
ss       high     1.98     -40       2.42      0.02399    met
ss       high     1.98     105       2.548     0.03438    met
ss       low      1.62     -40       2.066     0.03187    met
ss       low      1.62     105       2.235     0.04179    met
ss       low      1.98     -40       3.075     0.03066    met
ss       low      1.98     105       3.253     0.04205    met
ff       high     1.62     -40       1.826     0.02843    met
ff       high     1.62     105       1.875     0.0388     met
ff       high     1.98     -40       2.624     0.02297    met
ff       high     1.98     105       2.689     0.03995    met
ff       low      1.62     -40       2.306     0.0326     met
ff       low      1.62     105       2.368     0.04335    met
ff       low      1.98     -40       3.329     0.03195    met
ff       low      1.98     105       3.412     0.04267    met
sf       high     1.62     -40       1.775     0.02527    met
sf       high     1.62     105       1.883     0.038      met
sf       high     1.98     -40       2.566     0.02348    met
sf       high     1.98     105       2.682     0.03356    met
sf       low      1.62     -40       2.25      0.03254    met
sf       low      1.62     105       2.403     0.04239    met
sf       low      1.98     -40       3.264     0.03067    met
sf       low      1.98     105       3.427     0.0426     met
fs       high     1.62     -40       1.684     0.02644    met
fs       high     1.62     105       8.525     0.07161    met
fs       high     1.98     -40       2.479     0.0237     met
fs       high     1.98     105       5.144     0.05362    met
fs       low      1.62     -40       2.121     0.03186    met
fs       low      1.62     105       2.641     0.04245    met
fs       low      1.98     -40       3.142     0.03124    met
fs       low      1.98     105       3.723     0.03933    met
=======  =======  =======  ========  ========  =========  ======

settle_fast
~~~~~~~~~~~

===========  ========  ==============
Row          Figure    Limit
===========  ========  ==============
settle_fast  error_mv  at most 0.5 mV
===========  ========  ==============

=======  =======  =======  ========  ========  ==================
Process  R and C  vdd (V)  Temp (C)  error_mv  Status
=======  =======  =======  ========  ========  ==================
tt       typical  1.62     -40       0.04743   met
tt       typical  1.62     105       0.07463   met
tt       typical  1.98     -40       0.03889   met
tt       typical  1.98     105       0.06452   met
ss       typical  1.62     -40       0.04186   met
ss       typical  1.62     105       0.06884   met
ss       typical  1.98     -40       0.03371   met
ss       typical  1.98     105       0.05722   met
ff       typical  1.62     -40       0.05323   met
ff       typical  1.62     105       0.04304   met
ff       typical  1.98     -40       0.0445    met
ff       typical  1.98     105       0.05121   met
sf       typical  1.62     -40       0.04578   met
sf       typical  1.62     105       0.0717    met
sf       typical  1.98     -40       0.03406   met
sf       typical  1.98     105       0.05911   met
fs       typical  1.62     -40       0.04797   met
fs       typical  1.62     105       1.763     missed settle_fast
fs       typical  1.98     -40       0.04287   met
fs       typical  1.98     105       1.196     missed settle_fast
tt       high     1.62     -40       0.02508   met
tt       high     1.62     105       0.122     met
tt       high     1.98     -40       0.03951   met
tt       high     1.98     105       0.02607   met
tt       low      1.62     -40       0.03882   met
tt       low      1.62     105       0.06466   met
tt       low      1.98     -40       0.03211   met
tt       low      1.98     105       0.05294   met
ss       high     1.62     -40       0.02628   met
ss       high     1.62     105       0.01883   met
ss       high     1.98     -40       0.03805   met
ss       high     1.98     105       0.03669   met
ss       low      1.62     -40       0.03434   met
ss       low      1.62     105       0.05564   met
ss       low      1.98     -40       0.02801   met
ss       low      1.98     105       0.04523   met
ff       high     1.62     -40       0.01032   missed settle_fast
ff       high     1.62     105       0.7133    missed settle_fast
ff       high     1.98     -40       0.03517   met
ff       high     1.98     105       0.3914    met
ff       low      1.62     -40       0.04412   met
ff       low      1.62     105       0.07824   met
ff       low      1.98     -40       0.03678   met
ff       low      1.98     105       0.06342   met
sf       high     1.62     -40       0.03697   met
sf       high     1.62     105       0.02167   met
sf       high     1.98     -40       0.03876   met
sf       high     1.98     105       0.04202   met
sf       low      1.62     -40       0.03776   met
sf       low      1.62     105       0.0567    met
sf       low      1.98     -40       0.02781   met
sf       low      1.98     105       0.04647   met
fs       high     1.62     -40       0.03074   met
fs       high     1.62     105       8.214     missed settle_fast
fs       high     1.98     -40       0.03195   met
fs       high     1.98     105       5.794     missed settle_fast
fs       low      1.62     -40       0.04259   met
fs       low      1.62     105       0.2079    met
fs       low      1.98     -40       0.03575   met
fs       low      1.98     105       0.1279    met
=======  =======  =======  ========  ========  ==================

settle_slow
~~~~~~~~~~~

===========  ========  ==============
Row          Figure    Limit
===========  ========  ==============
settle_slow  error_mv  at most 0.5 mV
===========  ========  ==============

=======  =======  =======  ========  ========  ======
Process  R and C  vdd (V)  Temp (C)  error_mv  Status
=======  =======  =======  ========  ========  ======
tt       typical  1.62     -40       0.04179   met
tt       typical  1.62     105       0.06112   met
tt       typical  1.98     -40       0.03382   met
tt       typical  1.98     105       0.0501    met
ss       typical  1.62     -40       0.03971   met
ss       typical  1.62     105       0.05444   met
ss       typical  1.98     -40       0.03209   met
ss       typical  1.98     105       0.04498   met
ff       typical  1.62     -40       0.04487   met
ff       typical  1.62     105       0.06973   met
ff       typical  1.98     -40       0.03609   met
ff       typical  1.98     105       0.05561   met
sf       typical  1.62     -40       0.04162   met
sf       typical  1.62     105       0.05664   met
sf       typical  1.98     -40       0.0315    met
sf       typical  1.98     105       0.04658   met
fs       typical  1.62     -40       0.04291   met
fs       typical  1.62     105       0.05392   met
fs       typical  1.98     -40       0.03489   met
fs       typical  1.98     105       0.04285   met
tt       high     1.62     -40       0.04577   met
tt       high     1.62     105       0.08174   met
tt       high     1.98     -40       0.03441   met
tt       high     1.98     105       0.06542   met
tt       low      1.62     -40       0.04607   met
tt       low      1.62     105       0.05091   met
tt       low      1.98     -40       0.03927   met
tt       low      1.98     105       0.04341   met
ss       high     1.62     -40       0.04085   met
ss       high     1.62     105       0.06957   met
ss       high     1.98     -40       0.0306    met
ss       high     1.98     105       0.05553   met
ss       low      1.62     -40       0.04603   met
ss       low      1.62     105       0.04925   met
ss       low      1.98     -40       0.03889   met
ss       low      1.98     105       0.04249   met
ff       high     1.62     -40       0.05225   met
ff       high     1.62     105       0.09566   met
ff       high     1.98     -40       0.03939   met
ff       high     1.98     105       0.07604   met
ff       low      1.62     -40       0.04644   met
ff       low      1.62     105       0.0531    met
ff       low      1.98     -40       0.0396    met
ff       low      1.98     105       0.04333   met
sf       high     1.62     -40       0.04328   met
sf       high     1.62     105       0.0724    met
sf       high     1.98     -40       0.03034   met
sf       high     1.98     105       0.05741   met
sf       low      1.62     -40       0.04907   met
sf       low      1.62     105       0.05159   met
sf       low      1.98     -40       0.03822   met
sf       low      1.98     105       0.04443   met
fs       high     1.62     -40       0.05      met
fs       high     1.62     105       0.06399   met
fs       high     1.98     -40       0.03829   met
fs       high     1.98     105       0.05697   met
fs       low      1.62     -40       0.04401   met
fs       low      1.62     105       0.03484   met
fs       low      1.98     -40       0.03774   met
fs       low      1.98     105       0.02789   met
=======  =======  =======  ========  ========  ======

droop
~~~~~

=====  ========  ===============
Row    Figure    Limit
=====  ========  ===============
droop  droop_mv  at most 0.25 mV
=====  ========  ===============

=======  =======  =======  ========  ========  ============
Process  R and C  vdd (V)  Temp (C)  droop_mv  Status
=======  =======  =======  ========  ========  ============
tt       typical  1.62     -40       0.0424    met
tt       typical  1.62     105       0.07523   met
tt       typical  1.98     -40       0.0342    met
tt       typical  1.98     105       0.06507   met
ss       typical  1.62     -40       0.0367    met
ss       typical  1.62     105       0.06853   met
ss       typical  1.98     -40       0.02889   met
ss       typical  1.98     105       0.05688   met
ff       typical  1.62     -40       0.04851   met
ff       typical  1.62     105       0.04415   met
ff       typical  1.98     -40       0.04006   met
ff       typical  1.98     105       0.05336   met
sf       typical  1.62     -40       0.04034   met
sf       typical  1.62     105       0.07072   met
sf       typical  1.98     -40       0.0293    met
sf       typical  1.98     105       0.05816   met
fs       typical  1.62     -40       0.04396   met
fs       typical  1.62     105       1.754     missed droop
fs       typical  1.98     -40       0.03902   met
fs       typical  1.98     105       1.188     missed droop
tt       high     1.62     -40       0.02125   met
tt       high     1.62     105       0.121     met
tt       high     1.98     -40       0.03592   met
tt       high     1.98     105       0.02518   met
tt       low      1.62     -40       0.03228   met
tt       low      1.62     105       0.06508   met
tt       low      1.98     -40       0.026     met
tt       low      1.98     105       0.05327   met
ss       high     1.62     -40       0.02235   met
ss       high     1.62     105       0.007698  missed droop
ss       high     1.98     -40       0.03436   met
ss       high     1.98     105       0.03687   met
ss       low      1.62     -40       0.02762   met
ss       low      1.62     105       0.05486   met
ss       low      1.98     -40       0.02173   met
ss       low      1.98     105       0.04441   met
ff       high     1.62     -40       0.008755  met
ff       high     1.62     105       0.7124    missed droop
ff       high     1.98     -40       0.03179   met
ff       high     1.98     105       0.3893    missed droop
ff       low      1.62     -40       0.03797   met
ff       low      1.62     105       0.07963   met
ff       low      1.98     -40       0.03101   met
ff       low      1.98     105       0.06592   met
sf       high     1.62     -40       0.03291   met
sf       high     1.62     105       0.016     met
sf       high     1.98     -40       0.03514   met
sf       high     1.98     105       0.04179   met
sf       low      1.62     -40       0.03032   met
sf       low      1.62     105       0.05487   met
sf       low      1.98     -40       0.02154   met
sf       low      1.98     105       0.04468   met
fs       high     1.62     -40       0.03383   met
fs       high     1.62     105       8.211     missed droop
fs       high     1.98     -40       0.02897   met
fs       high     1.98     105       5.789     missed droop
fs       low      1.62     -40       0.03755   met
fs       low      1.62     105       0.1959    met
fs       low      1.98     -40       0.03089   met
fs       low      1.98     105       0.1168    met
=======  =======  =======  ========  ========  ============

loop_fast
~~~~~~~~~

=============  ============  ===============
Row            Figure        Limit
=============  ============  ===============
pm_hold_fast   pm_hold_deg   at least 55 deg
pm_track_fast  pm_track_deg  at least 45 deg
=============  ============  ===============

=======  =======  =======  ========  ===========  ============  ==================================
Process  R and C  vdd (V)  Temp (C)  pm_hold_deg  pm_track_deg  Status
=======  =======  =======  ========  ===========  ============  ==================================
tt       typical  1.62     -40       85.51        73.15         met
tt       typical  1.62     105       78.64        67.54         met
tt       typical  1.98     -40       85.27        76.91         met
tt       typical  1.98     105       78.66        70.06         met
ss       typical  1.62     -40       87.83        73.08         met
ss       typical  1.62     105       79.27        66.42         met
ss       typical  1.98     -40       85.63        76.61         met
ss       typical  1.98     105       78.72        69.32         met
ff       typical  1.62     -40       84.32        74.37         met
ff       typical  1.62     105       78.54        68.87         met
ff       typical  1.98     -40       84.99        77.5          met
ff       typical  1.98     105       78.93        71.12         met
sf       typical  1.62     -40       84.44        73.33         met
sf       typical  1.62     105       78.51        67.65         met
sf       typical  1.98     -40       85.86        77.52         met
sf       typical  1.98     105       78.84        70.04         met
fs       typical  1.62     -40       87.65        73.86         met
fs       typical  1.62     105       81.86        71.9          met
fs       typical  1.98     -40       84.8         76.52         met
fs       typical  1.98     105       81.69        74.72         met
tt       high     1.62     -40       87.28        75.8          met
tt       high     1.62     105       80.04        69.76         met
tt       high     1.98     -40       87.59        79.73         met
tt       high     1.98     105       80.32        72.28         met
tt       low      1.62     -40       83.57        70.05         met
tt       low      1.62     105       77.1         64.9          met
tt       low      1.98     -40       82.61        73.56         met
tt       low      1.98     105       76.8         67.44         met
ss       high     1.62     -40       89.38        75.63         met
ss       high     1.62     105       80.8         68.88         met
ss       high     1.98     -40       88.07        79.59         met
ss       high     1.98     105       80.6         71.82         met
ss       low      1.62     -40       86.27        70.21         met
ss       low      1.62     105       77.6         63.49         met
ss       low      1.98     -40       82.83        73.07         met
ss       low      1.98     105       76.58        66.33         met
ff       high     1.62     -40       86.11        76.86         met
ff       high     1.62     105       79.7         70.72         met
ff       high     1.98     -40       87.15        80.12         met
ff       high     1.98     105       80.28        72.94         met
ff       low      1.62     -40       82.31        71.4          met
ff       low      1.62     105       77.35        66.75         met
ff       low      1.98     -40       82.51        74.41         met
ff       low      1.98     105       77.52        69.06         met
sf       high     1.62     -40       86.67        76.28         met
sf       high     1.62     105       80.28        70.19         met
sf       high     1.98     -40       88.37        80.52         met
sf       high     1.98     105       80.84        72.61         met
sf       low      1.62     -40       81.7         69.7          met
sf       low      1.62     105       76.49        64.58         met
sf       low      1.98     -40       82.96        73.96         met
sf       low      1.98     105       76.51        66.95         met
fs       high     1.62     -40       88.71        75.92         met
fs       high     1.62     105       82.16        72.81         met
fs       high     1.98     -40       86.82        79.05         met
fs       high     1.98     105       82.2         75.55         met
fs       low      1.62     -40       86.75        71.63         met
fs       low      1.62     105       none         none          missed pm_hold_fast, pm_track_fast
fs       low      1.98     -40       82.52        73.54         met
fs       low      1.98     105       none         none          missed pm_hold_fast, pm_track_fast
=======  =======  =======  ========  ===========  ============  ==================================

loop_slow
~~~~~~~~~

=============  ============  ===============
Row            Figure        Limit
=============  ============  ===============
pm_hold_slow   pm_hold_deg   at least 55 deg
pm_track_slow  pm_track_deg  at least 45 deg
=============  ============  ===============

=======  =======  =======  ========  ===========  ============  ==================================
Process  R and C  vdd (V)  Temp (C)  pm_hold_deg  pm_track_deg  Status
=======  =======  =======  ========  ===========  ============  ==================================
tt       typical  1.62     -40       80.89        74.83         met
tt       typical  1.62     105       74.89        68.19         met
tt       typical  1.98     -40       83.03        78.1          met
tt       typical  1.98     105       76.17        70.19         met
ss       typical  1.62     -40       80.98        74.18         met
ss       typical  1.62     105       75.08        67.85         met
ss       typical  1.98     -40       83.27        78.19         met
ss       typical  1.98     105       76.41        70.21         met
ff       typical  1.62     -40       80.75        75.38         met
ff       typical  1.62     105       74.82        68.52         met
ff       typical  1.98     -40       82.79        78.07         met
ff       typical  1.98     105       76.04        70.26         met
sf       typical  1.62     -40       80.73        75.16         met
sf       typical  1.62     105       75.28        68.77         met
sf       typical  1.98     -40       83.54        78.72         met
sf       typical  1.98     105       76.68        70.74         met
fs       typical  1.62     -40       80.57        73.78         met
fs       typical  1.62     105       none         none          missed pm_hold_slow, pm_track_slow
fs       typical  1.98     -40       82.46        77.39         met
fs       typical  1.98     105       none         none          missed pm_hold_slow, pm_track_slow
tt       high     1.62     -40       82.13        76.5          met
tt       high     1.62     105       75.79        69.51         met
tt       high     1.98     -40       84.42        79.79         met
tt       high     1.98     105       77.15        71.49         met
tt       low      1.62     -40       79.49        72.79         met
tt       low      1.62     105       73.89        66.58         met
tt       low      1.98     -40       81.44        76.1          met
tt       low      1.98     105       75.06        68.64         met
ss       high     1.62     -40       82.29        76            met
ss       high     1.62     105       76.09        69.33         met
ss       high     1.98     -40       84.74        79.96         met
ss       high     1.98     105       77.51        71.65         met
ss       low      1.62     -40       79.48        71.93         met
ss       low      1.62     105       73.94        66.01         met
ss       low      1.98     -40       81.59        76.06         met
ss       low      1.98     105       75.15        68.48         met
ff       high     1.62     -40       81.91        76.89         met
ff       high     1.62     105       75.58        69.66         met
ff       high     1.98     -40       84.1         79.64         met
ff       high     1.98     105       76.88        71.4          met
ff       low      1.62     -40       79.44        73.54         met
ff       low      1.62     105       73.97        67.15         met
ff       low      1.98     -40       81.3         76.21         met
ff       low      1.98     105       75.11        68.93         met
sf       high     1.62     -40       82.14        76.94         met
sf       high     1.62     105       76.32        70.19         met
sf       high     1.98     -40       85.02        80.47         met
sf       high     1.98     105       77.82        72.18         met
sf       low      1.62     -40       78.95        72.88         met
sf       low      1.62     105       74.1         67.04         met
sf       low      1.98     -40       81.85        76.64         met
sf       low      1.98     105       75.39        69.02         met
fs       high     1.62     -40       81.7         75.45         met
fs       high     1.62     105       76.35        70.34         met
fs       high     1.98     -40       83.73        78.96         met
fs       high     1.98     105       none         none          missed pm_hold_slow, pm_track_slow
fs       low      1.62     -40       79.28        71.74         met
fs       low      1.62     105       75.18        68.18         met
fs       low      1.98     -40       81.02        75.52         met
fs       low      1.98     105       76.25        70.41         met
=======  =======  =======  ========  ===========  ============  ==================================
