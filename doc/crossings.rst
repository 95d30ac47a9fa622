Crossings
=========

The five corners of the specification pair the slow process with the low supply and the fast process with the high supply. This page holds one run of the track-and-hold's shortest testbenches (settle_fast, settle_slow, droop, loop_fast, loop_slow) at the crossings of the supply, temperature and process ranges that those corners leave out. Every transistor corner of the PDK (tt, ss, ff, sf and fs) is run at both supply ends (1.62 and 1.98 V) and both temperature ends (-40 and 105 C), first with typical resistors and capacitors and then, on the ff and fs processes, with both at their high and at their low end.

Each case is one ``signoff sim`` run with one ngspice thread on the netlists that the configuration names (the extraction of each drawn block), in a folder of its own under ``build/crossings/runs``. The cases run on a copy of the project, so edits made during the run cannot reach them. Each figure is judged against every row of the sign-off configuration that uses it. A case that crashed or gave no figure is a miss, and a case that signoff refused is not run.

You run the set with ``make crossings``, which copies the work tree, or with ``python3 tools/crossings.py --commit REV`` for a commit, and ``--table-only`` rewrites this page from the last results. Run it once before the corners count as closed, and keep each case that misses as a project row or list it as pending. The rows function_tt and droop bind only at their named corners in sign-off, so here they show how far from those corners their figures hold.

Run
---

The table comes from commit defc07a. It was made by this command:

::

   python3 tools/crossings.py --jobs 8 --commit defc07a --benches settle_fast,settle_slow,droop,loop_fast,loop_slow --passives-on ff,fs

Of 180 cases, 180 met every row, 0 missed at least one and 0 were not run.

Misses
------

Every case met every row.

Cases
-----

settle_fast
~~~~~~~~~~~

==================  ========  ===============
Row                 Figure    Limit
==================  ========  ===============
settle_fast         error_mv  at most 0.5 mV
settle_fast_fs_hot  error_mv  at most 0.5 mV
settle_fast_margin  error_mv  at most 0.35 mV
==================  ========  ===============

=======  =======  =======  ========  ========  ======
Process  R and C  vdd (V)  Temp (C)  error_mv  Status
=======  =======  =======  ========  ========  ======
tt       typical  1.62     -40       0.04268   met
tt       typical  1.62     105       0.04654   met
tt       typical  1.98     -40       0.03903   met
tt       typical  1.98     105       0.04159   met
ss       typical  1.62     -40       0.04132   met
ss       typical  1.62     105       0.0437    met
ss       typical  1.98     -40       0.03765   met
ss       typical  1.98     105       0.03919   met
ff       typical  1.62     -40       0.04383   met
ff       typical  1.62     105       0.04489   met
ff       typical  1.98     -40       0.04014   met
ff       typical  1.98     105       0.04471   met
sf       typical  1.62     -40       0.04148   met
sf       typical  1.62     105       0.04276   met
sf       typical  1.98     -40       0.03744   met
sf       typical  1.98     105       0.03913   met
fs       typical  1.62     -40       0.04306   met
fs       typical  1.62     105       0.05916   met
fs       typical  1.98     -40       0.03932   met
fs       typical  1.98     105       0.05029   met
ff       high     1.62     -40       0.04803   met
ff       high     1.62     105       0.04727   met
ff       high     1.98     -40       0.03972   met
ff       high     1.98     105       0.03959   met
ff       low      1.62     -40       0.04416   met
ff       low      1.62     105       0.04944   met
ff       low      1.98     -40       0.04056   met
ff       low      1.98     105       0.04725   met
fs       high     1.62     -40       0.04339   met
fs       high     1.62     105       0.06004   met
fs       high     1.98     -40       0.039     met
fs       high     1.98     105       0.04438   met
fs       low      1.62     -40       0.04338   met
fs       low      1.62     105       0.06804   met
fs       low      1.98     -40       0.03967   met
fs       low      1.98     105       0.05412   met
=======  =======  =======  ========  ========  ======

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
tt       typical  1.62     -40       0.01817   met
tt       typical  1.62     105       0.02001   met
tt       typical  1.98     -40       0.01637   met
tt       typical  1.98     105       0.01803   met
ss       typical  1.62     -40       0.01302   met
ss       typical  1.62     105       0.01652   met
ss       typical  1.98     -40       0.01199   met
ss       typical  1.98     105       0.01589   met
ff       typical  1.62     -40       0.0233    met
ff       typical  1.62     105       0.02463   met
ff       typical  1.98     -40       0.02079   met
ff       typical  1.98     105       0.02146   met
sf       typical  1.62     -40       0.00706   met
sf       typical  1.62     105       0.01378   met
sf       typical  1.98     -40       0.007193  met
sf       typical  1.98     105       0.01341   met
fs       typical  1.62     -40       0.0282    met
fs       typical  1.62     105       0.04067   met
fs       typical  1.98     -40       0.02497   met
fs       typical  1.98     105       0.02932   met
ff       high     1.62     -40       0.06916   met
ff       high     1.62     105       0.0781    met
ff       high     1.98     -40       0.01542   met
ff       high     1.98     105       0.01827   met
ff       low      1.62     -40       0.02785   met
ff       low      1.62     105       0.02806   met
ff       low      1.98     -40       0.02467   met
ff       low      1.98     105       0.02837   met
fs       high     1.62     -40       0.05024   met
fs       high     1.62     105       0.396     met
fs       high     1.98     -40       0.02081   met
fs       high     1.98     105       0.02347   met
fs       low      1.62     -40       0.03114   met
fs       low      1.62     105       0.04138   met
fs       low      1.98     -40       0.02752   met
fs       low      1.98     105       0.03532   met
=======  =======  =======  ========  ========  ======

droop
~~~~~

================  ========  ===============
Row               Figure    Limit
================  ========  ===============
droop             droop_mv  at most 0.25 mV
droop_ff_rc_high  droop_mv  at most 0.25 mV
================  ========  ===============

=======  =======  =======  ========  ========  ======
Process  R and C  vdd (V)  Temp (C)  droop_mv  Status
=======  =======  =======  ========  ========  ======
tt       typical  1.62     -40       0.0194    met
tt       typical  1.62     105       0.01925   met
tt       typical  1.98     -40       0.019     met
tt       typical  1.98     105       0.01694   met
ss       typical  1.62     -40       0.02045   met
ss       typical  1.62     105       0.0189    met
ss       typical  1.98     -40       0.01989   met
ss       typical  1.98     105       0.01667   met
ff       typical  1.62     -40       0.0181    met
ff       typical  1.62     105       0.01554   met
ff       typical  1.98     -40       0.0178    met
ff       typical  1.98     105       0.01734   met
sf       typical  1.62     -40       0.02096   met
sf       typical  1.62     105       0.01854   met
sf       typical  1.98     -40       0.02059   met
sf       typical  1.98     105       0.01697   met
fs       typical  1.62     -40       0.01714   met
fs       typical  1.62     105       0.003863  met
fs       typical  1.98     -40       0.0166    met
fs       typical  1.98     105       0.01928   met
ff       high     1.62     -40       0.03221   met
ff       high     1.62     105       0.0627    met
ff       high     1.98     -40       0.01922   met
ff       high     1.98     105       0.002927  met
ff       low      1.62     -40       0.02096   met
ff       low      1.62     105       0.02159   met
ff       low      1.98     -40       0.02028   met
ff       low      1.98     105       0.02031   met
fs       high     1.62     -40       0.02367   met
fs       high     1.62     105       0.02341   met
fs       high     1.98     -40       0.01642   met
fs       high     1.98     105       0.01399   met
fs       low      1.62     -40       0.01994   met
fs       low      1.62     105       0.02897   met
fs       low      1.98     -40       0.01903   met
fs       low      1.98     105       0.02307   met
=======  =======  =======  ========  ========  ======

loop_fast
~~~~~~~~~

=============  ============  ===============
Row            Figure        Limit
=============  ============  ===============
pm_hold_fast   pm_hold_deg   at least 55 deg
pm_track_fast  pm_track_deg  at least 45 deg
=============  ============  ===============

=======  =======  =======  ========  ===========  ============  ======
Process  R and C  vdd (V)  Temp (C)  pm_hold_deg  pm_track_deg  Status
=======  =======  =======  ========  ===========  ============  ======
tt       typical  1.62     -40       74.94        67.22         met
tt       typical  1.62     105       72.19        64.1          met
tt       typical  1.98     -40       75.86        70.07         met
tt       typical  1.98     105       72.55        66.01         met
ss       typical  1.62     -40       74.63        65.51         met
ss       typical  1.62     105       71.8         62.82         met
ss       typical  1.98     -40       75.55        69.35         met
ss       typical  1.98     105       72.19        65.26         met
ff       typical  1.62     -40       75.29        68.74         met
ff       typical  1.62     105       72.43        64.87         met
ff       typical  1.98     -40       76.21        70.86         met
ff       typical  1.98     105       72.77        66.47         met
sf       typical  1.62     -40       74.86        67.84         met
sf       typical  1.62     105       72.06        64.2          met
sf       typical  1.98     -40       75.97        70.3          met
sf       typical  1.98     105       72.53        66            met
fs       typical  1.62     -40       75.01        66.37         met
fs       typical  1.62     105       72.7         64.48         met
fs       typical  1.98     -40       75.87        69.96         met
fs       typical  1.98     105       72.61        66.08         met
ff       high     1.62     -40       77.09        71.32         met
ff       high     1.62     105       73.78        67.09         met
ff       high     1.98     -40       78.24        73.51         met
ff       high     1.98     105       74.33        68.73         met
ff       low      1.62     -40       73.16        65.59         met
ff       low      1.62     105       70.92        62.18         met
ff       low      1.98     -40       73.83        67.65         met
ff       low      1.98     105       70.95        63.73         met
fs       high     1.62     -40       76.8         69.14         met
fs       high     1.62     105       73.63        66.31         met
fs       high     1.98     -40       77.87        72.64         met
fs       high     1.98     105       73.91        68.07         met
fs       low      1.62     -40       72.94        62.96         met
fs       low      1.62     105       71.97        62.61         met
fs       low      1.98     -40       73.53        66.72         met
fs       low      1.98     105       71.27        63.82         met
=======  =======  =======  ========  ===========  ============  ======

loop_slow
~~~~~~~~~

=============  ============  ===============
Row            Figure        Limit
=============  ============  ===============
pm_hold_slow   pm_hold_deg   at least 55 deg
pm_track_slow  pm_track_deg  at least 45 deg
=============  ============  ===============

=======  =======  =======  ========  ===========  ============  ======
Process  R and C  vdd (V)  Temp (C)  pm_hold_deg  pm_track_deg  Status
=======  =======  =======  ========  ===========  ============  ======
tt       typical  1.62     -40       73.75        69.71         met
tt       typical  1.62     105       71.34        66.59         met
tt       typical  1.98     -40       74.23        70.65         met
tt       typical  1.98     105       71.73        67.41         met
ss       typical  1.62     -40       73.59        69.23         met
ss       typical  1.62     105       71.24        66.27         met
ss       typical  1.98     -40       74.05        70.37         met
ss       typical  1.98     105       71.6         67.17         met
ff       typical  1.62     -40       73.95        70.18         met
ff       typical  1.62     105       70.68        65.95         met
ff       typical  1.98     -40       74.44        70.98         met
ff       typical  1.98     105       71.2         66.86         met
sf       typical  1.62     -40       73.49        69.59         met
sf       typical  1.62     105       71.19        66.48         met
sf       typical  1.98     -40       74.06        70.51         met
sf       typical  1.98     105       71.57        67.23         met
fs       typical  1.62     -40       73.95        69.71         met
fs       typical  1.62     105       69.08        63.9          met
fs       typical  1.98     -40       74.38        70.76         met
fs       typical  1.98     105       69.76        65.09         met
ff       high     1.62     -40       74.81        71.53         met
ff       high     1.62     105       71.16        66.94         met
ff       high     1.98     -40       75.4         72.39         met
ff       high     1.98     105       71.8         67.92         met
ff       low      1.62     -40       72.91        68.48         met
ff       low      1.62     105       70.08        64.67         met
ff       low      1.98     -40       73.26        69.21         met
ff       low      1.98     105       70.47        65.51         met
fs       high     1.62     -40       74.84        71.15         met
fs       high     1.62     105       69.1         64.42         met
fs       high     1.98     -40       75.37        72.23         met
fs       high     1.98     105       69.99        65.77         met
fs       low      1.62     -40       72.86        67.86         met
fs       low      1.62     105       68.97        63.11         met
fs       low      1.98     -40       73.16        68.91         met
fs       low      1.98     105       69.4         64.13         met
=======  =======  =======  ========  ===========  ============  ======
