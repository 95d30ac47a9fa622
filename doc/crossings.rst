Crossings
=========

The five corners of the specification pair the slow process with the low supply and the fast process with the high supply. This page holds one run of the track-and-hold's shortest testbenches (function, settle_fast, settle_slow, droop, loop_fast, loop_slow) at the crossings of the supply, temperature and process ranges that those corners leave out. Every transistor corner of the PDK (tt, ss, ff, sf and fs) is run at both supply ends (1.62 and 1.98 V) and both temperature ends (-40 and 105 C), first with typical resistors and capacitors and then with both at their high and at their low end.

Each case is one ``signoff sim`` run with one ngspice thread on the netlists that the configuration names (the extraction of each drawn block), in a folder of its own under ``build/crossings/runs``. The cases run on a copy of the project, so edits made during the run cannot reach them. Each figure is judged against every row of the sign-off configuration that uses it. A case that crashed or gave no figure is a miss, and a case that signoff refused is not run.

You run the set with ``make crossings``, which copies the work tree, or with ``python3 tools/crossings.py --commit REV`` for a commit, and ``--table-only`` rewrites this page from the last results. Run it once before the corners count as closed, and keep each case that misses as a project row or list it as pending. The rows function_tt and droop bind only at their named corners in sign-off, so here they show how far from those corners their figures hold.

Run
---

The table comes from commit e888ea5. It was made by this command:

::

   python3 tools/crossings.py --jobs 5 --commit HEAD

Of 360 cases, 357 met every row, 3 missed at least one and 0 were not run.

Misses
------

=====  =======  =======  =======  ========  =====  ======  ===============  ======  =================
Bench  Process  R and C  vdd (V)  Temp (C)  Row    Value   Limit            Status  Reason
=====  =======  =======  =======  ========  =====  ======  ===============  ======  =================
droop  tt       high     1.62     105       droop  0.2847  at most 0.25 mV  missed  outside the limit
droop  ff       high     1.62     105       droop  0.5064  at most 0.25 mV  missed  outside the limit
droop  fs       high     1.62     105       droop  0.3266  at most 0.25 mV  missed  outside the limit
=====  =======  =======  =======  ========  =====  ======  ===============  ======  =================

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
tt       typical  1.62     -40       2.35      0.03399    met
tt       typical  1.62     105       2.411     0.03914    met
tt       typical  1.98     -40       3.447     0.0266     met
tt       typical  1.98     105       3.531     0.03497    met
ss       typical  1.62     -40       2.232     0.03165    met
ss       typical  1.62     105       2.369     0.0388     met
ss       typical  1.98     -40       3.325     0.02536    met
ss       typical  1.98     105       3.469     0.03402    met
ff       typical  1.62     -40       2.475     0.03639    met
ff       typical  1.62     105       2.429     0.0389     met
ff       typical  1.98     -40       3.592     0.02914    met
ff       typical  1.98     105       3.573     0.03526    met
sf       typical  1.62     -40       2.431     0.03381    met
sf       typical  1.62     105       2.549     0.03921    met
sf       typical  1.98     -40       3.52      0.02692    met
sf       typical  1.98     105       3.658     0.03439    met
fs       typical  1.62     -40       2.268     0.03603    met
fs       typical  1.62     105       2.271     0.03783    met
fs       typical  1.98     -40       3.367     0.02893    met
fs       typical  1.98     105       3.39      0.03447    met
tt       high     1.62     -40       2.106     0.04743    met
tt       high     1.62     105       2.149     0.04494    met
tt       high     1.98     -40       3.077     0.03727    met
tt       high     1.98     105       3.141     0.04031    met
tt       low      1.62     -40       2.653     0.02475    met
tt       low      1.62     105       2.736     0.03366    met
tt       low      1.98     -40       3.902     0.02265    met
tt       low      1.98     105       4.008     0.02976    met
ss       high     1.62     -40       2         0.04571    met
ss       high     1.62     105       2.112     0.04553    met
ss       high     1.98     -40       2.968     0.03463    met
ss       high     1.98     105       3.086     0.04026    met
ss       low      1.62     -40       2.521     0.02679    met
ss       low      1.62     105       2.69      0.03223    met
ss       low      1.98     -40       3.767     0.02378    met
ss       low      1.98     105       3.94      0.02868    met
ff       high     1.62     -40       2.218     0.04898    met
ff       high     1.62     105       2.166     0.05008    met
ff       high     1.98     -40       3.207     0.03955    met
ff       high     1.98     105       3.179     0.03967    met
ff       low      1.62     -40       2.792     0.02539    met
ff       low      1.62     105       2.751     0.03463    met
ff       low      1.98     -40       4.063     0.02092    met
ff       low      1.98     105       4.052     0.03109    met
sf       high     1.62     -40       2.176     0.04856    met
sf       high     1.62     105       2.273     0.04653    met
sf       high     1.98     -40       3.14      0.03589    met
sf       high     1.98     105       3.256     0.04114    met
sf       low      1.62     -40       2.744     0.02702    met
sf       low      1.62     105       2.895     0.03221    met
sf       low      1.98     -40       3.987     0.02458    met
sf       low      1.98     105       4.154     0.02891    met
fs       high     1.62     -40       2.035     0.0478     met
fs       high     1.62     105       2.028     0.05767    met
fs       high     1.98     -40       3.008     0.03859    met
fs       high     1.98     105       3.018     0.03835    met
fs       low      1.62     -40       2.558     0.0257     met
fs       low      1.62     105       2.569     0.03415    met
fs       low      1.98     -40       3.812     0.02051    met
fs       low      1.98     105       3.842     0.03087    met
=======  =======  =======  ========  ========  =========  ======

settle_fast
~~~~~~~~~~~

==================  ========  ==============
Row                 Figure    Limit
==================  ========  ==============
settle_fast         error_mv  at most 0.5 mV
settle_fast_fs_hot  error_mv  at most 0.5 mV
==================  ========  ==============

=======  =======  =======  ========  ========  ======
Process  R and C  vdd (V)  Temp (C)  error_mv  Status
=======  =======  =======  ========  ========  ======
tt       typical  1.62     -40       0.107     met
tt       typical  1.62     105       0.1472    met
tt       typical  1.98     -40       0.08398   met
tt       typical  1.98     105       0.1252    met
ss       typical  1.62     -40       0.1073    met
ss       typical  1.62     105       0.1376    met
ss       typical  1.98     -40       0.08263   met
ss       typical  1.98     105       0.1202    met
ff       typical  1.62     -40       0.1077    met
ff       typical  1.62     105       0.17      met
ff       typical  1.98     -40       0.08526   met
ff       typical  1.98     105       0.1329    met
sf       typical  1.62     -40       0.1248    met
sf       typical  1.62     105       0.1381    met
sf       typical  1.98     -40       0.08611   met
sf       typical  1.98     105       0.121     met
fs       typical  1.62     -40       0.09917   met
fs       typical  1.62     105       0.1588    met
fs       typical  1.98     -40       0.08224   met
fs       typical  1.98     105       0.1343    met
tt       high     1.62     -40       0.1319    met
tt       high     1.62     105       0.2755    met
tt       high     1.98     -40       0.09043   met
tt       high     1.98     105       0.1591    met
tt       low      1.62     -40       0.08838   met
tt       low      1.62     105       0.1296    met
tt       low      1.98     -40       0.07319   met
tt       low      1.98     105       0.1168    met
ss       high     1.62     -40       0.1321    met
ss       high     1.62     105       0.193     met
ss       high     1.98     -40       0.09241   met
ss       high     1.98     105       0.1384    met
ss       low      1.62     -40       0.08638   met
ss       low      1.62     105       0.124     met
ss       low      1.98     -40       0.07096   met
ss       low      1.98     105       0.1119    met
ff       high     1.62     -40       0.1306    met
ff       high     1.62     105       0.4965    met
ff       high     1.98     -40       0.0863    met
ff       high     1.98     105       0.2189    met
ff       low      1.62     -40       0.09      met
ff       low      1.62     105       0.1376    met
ff       low      1.98     -40       0.07546   met
ff       low      1.98     105       0.1222    met
sf       high     1.62     -40       0.2086    met
sf       high     1.62     105       0.1908    met
sf       high     1.98     -40       0.09594   met
sf       high     1.98     105       0.1366    met
sf       low      1.62     -40       0.09605   met
sf       low      1.62     105       0.1238    met
sf       low      1.98     -40       0.07258   met
sf       low      1.98     105       0.1113    met
fs       high     1.62     -40       0.08797   met
fs       high     1.62     105       0.3163    met
fs       high     1.98     -40       0.0844    met
fs       high     1.98     105       0.2374    met
fs       low      1.62     -40       0.08632   met
fs       low      1.62     105       0.1461    met
fs       low      1.98     -40       0.07454   met
fs       low      1.98     105       0.1274    met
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
tt       typical  1.62     -40       0.1042    met
tt       typical  1.62     105       0.1251    met
tt       typical  1.98     -40       0.07285   met
tt       typical  1.98     105       0.1057    met
ss       typical  1.62     -40       0.09817   met
ss       typical  1.62     105       0.1158    met
ss       typical  1.98     -40       0.06642   met
ss       typical  1.98     105       0.097     met
ff       typical  1.62     -40       0.1113    met
ff       typical  1.62     105       0.1363    met
ff       typical  1.98     -40       0.07983   met
ff       typical  1.98     105       0.115     met
sf       typical  1.62     -40       0.1155    met
sf       typical  1.62     105       0.1195    met
sf       typical  1.98     -40       0.06997   met
sf       typical  1.98     105       0.09846   met
fs       typical  1.62     -40       0.1019    met
fs       typical  1.62     105       0.1304    met
fs       typical  1.98     -40       0.07705   met
fs       typical  1.98     105       0.1127    met
tt       high     1.62     -40       0.1491    met
tt       high     1.62     105       0.1707    met
tt       high     1.98     -40       0.1028    met
tt       high     1.98     105       0.1367    met
tt       low      1.62     -40       0.07133   met
tt       low      1.62     105       0.09596   met
tt       low      1.98     -40       0.05035   met
tt       low      1.98     105       0.08152   met
ss       high     1.62     -40       0.1418    met
ss       high     1.62     105       0.1533    met
ss       high     1.98     -40       0.0955    met
ss       high     1.98     105       0.1258    met
ss       low      1.62     -40       0.06623   met
ss       low      1.62     105       0.08761   met
ss       low      1.98     -40       0.04508   met
ss       low      1.98     105       0.07375   met
ff       high     1.62     -40       0.1588    met
ff       high     1.62     105       0.2101    met
ff       high     1.98     -40       0.1106    met
ff       high     1.98     105       0.1516    met
ff       low      1.62     -40       0.07742   met
ff       low      1.62     105       0.1064    met
ff       low      1.98     -40       0.05617   met
ff       low      1.98     105       0.08986   met
sf       high     1.62     -40       0.1666    met
sf       high     1.62     105       0.1599    met
sf       high     1.98     -40       0.1014    met
sf       high     1.98     105       0.1287    met
sf       low      1.62     -40       0.08062   met
sf       low      1.62     105       0.08962   met
sf       low      1.98     -40       0.04685   met
sf       low      1.98     105       0.07414   met
fs       high     1.62     -40       0.1426    met
fs       high     1.62     105       0.2052    met
fs       high     1.98     -40       0.1059    met
fs       high     1.98     105       0.1479    met
fs       low      1.62     -40       0.07165   met
fs       low      1.62     105       0.1022    met
fs       low      1.98     -40       0.055     met
fs       low      1.98     105       0.08897   met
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
tt       typical  1.62     -40       0.1093    met
tt       typical  1.62     105       0.1557    met
tt       typical  1.98     -40       0.08582   met
tt       typical  1.98     105       0.133     met
ss       typical  1.62     -40       0.1093    met
ss       typical  1.62     105       0.1461    met
ss       typical  1.98     -40       0.08414   met
ss       typical  1.98     105       0.1281    met
ff       typical  1.62     -40       0.1105    met
ff       typical  1.62     105       0.1768    met
ff       typical  1.98     -40       0.08741   met
ff       typical  1.98     105       0.1404    met
sf       typical  1.62     -40       0.1266    met
sf       typical  1.62     105       0.1466    met
sf       typical  1.98     -40       0.08751   met
sf       typical  1.98     105       0.1288    met
fs       typical  1.62     -40       0.102     met
fs       typical  1.62     105       0.1668    met
fs       typical  1.98     -40       0.08448   met
fs       typical  1.98     105       0.1417    met
tt       high     1.62     -40       0.135     met
tt       high     1.62     105       0.2847    missed droop
tt       high     1.98     -40       0.09277   met
tt       high     1.98     105       0.1668    met
tt       low      1.62     -40       0.09005   met
tt       low      1.62     105       0.1386    met
tt       low      1.98     -40       0.07451   met
tt       low      1.98     105       0.125     met
ss       high     1.62     -40       0.1349    met
ss       high     1.62     105       0.2018    met
ss       high     1.98     -40       0.09443   met
ss       high     1.98     105       0.1461    met
ss       low      1.62     -40       0.08767   met
ss       low      1.62     105       0.1328    met
ss       low      1.98     -40       0.07197   met
ss       low      1.98     105       0.1199    met
ff       high     1.62     -40       0.134     met
ff       high     1.62     105       0.5064    missed droop
ff       high     1.98     -40       0.08887   met
ff       high     1.98     105       0.2265    met
ff       low      1.62     -40       0.09211   met
ff       low      1.62     105       0.1451    met
ff       low      1.98     -40       0.0771    met
ff       low      1.98     105       0.1304    met
sf       high     1.62     -40       0.2115    met
sf       high     1.62     105       0.1996    met
sf       high     1.98     -40       0.09785   met
sf       high     1.98     105       0.1444    met
sf       low      1.62     -40       0.09699   met
sf       low      1.62     105       0.1325    met
sf       low      1.98     -40       0.07347   met
sf       low      1.98     105       0.1193    met
fs       high     1.62     -40       0.09119   met
fs       high     1.62     105       0.3266    missed droop
fs       high     1.98     -40       0.08699   met
fs       high     1.98     105       0.245     met
fs       low      1.62     -40       0.08875   met
fs       low      1.62     105       0.1557    met
fs       low      1.98     -40       0.07635   met
fs       low      1.98     105       0.1361    met
=======  =======  =======  ========  ========  ============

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
tt       typical  1.62     -40       83.26        72.18         met
tt       typical  1.62     105       77.27        65.87         met
tt       typical  1.98     -40       83.47        75.23         met
tt       typical  1.98     105       77.14        67.93         met
ss       typical  1.62     -40       84.92        71.86         met
ss       typical  1.62     105       78.05        65.45         met
ss       typical  1.98     -40       83.59        74.73         met
ss       typical  1.98     105       77.41        67.72         met
ff       typical  1.62     -40       82.5         72.37         met
ff       typical  1.62     105       76.72        65.6          met
ff       typical  1.98     -40       83.41        75.44         met
ff       typical  1.98     105       76.88        67.74         met
sf       typical  1.62     -40       81.98        71.98         met
sf       typical  1.62     105       77.27        66.25         met
sf       typical  1.98     -40       83.57        75.53         met
sf       typical  1.98     105       77.53        68.34         met
fs       typical  1.62     -40       85.49        73.23         met
fs       typical  1.62     105       77.92        66.34         met
fs       typical  1.98     -40       83.42        75.05         met
fs       typical  1.98     105       77.04        67.94         met
tt       high     1.62     -40       84.93        74.76         met
tt       high     1.62     105       78.61        68.12         met
tt       high     1.98     -40       85.68        78.04         met
tt       high     1.98     105       78.81        70.27         met
tt       low      1.62     -40       81.47        69.16         met
tt       low      1.62     105       75.81        63.2          met
tt       low      1.98     -40       80.96        71.91         met
tt       low      1.98     105       75.24        65.13         met
ss       high     1.62     -40       86.36        74.36         met
ss       high     1.62     105       79.45        67.84         met
ss       high     1.98     -40       85.87        77.67         met
ss       high     1.98     105       79.22        70.23         met
ss       low      1.62     -40       83.47        69.01         met
ss       low      1.62     105       76.56        62.64         met
ss       low      1.98     -40       81           71.26         met
ss       low      1.98     105       75.36        64.72         met
ff       high     1.62     -40       84.18        74.91         met
ff       high     1.62     105       77.93        67.72         met
ff       high     1.98     -40       85.52        78.12         met
ff       high     1.98     105       78.38        69.91         met
ff       low      1.62     -40       80.62        69.37         met
ff       low      1.62     105       75.39        63.06         met
ff       low      1.98     -40       81.03        72.27         met
ff       low      1.98     105       75.19        65.15         met
sf       high     1.62     -40       83.99        74.8          met
sf       high     1.62     105       78.88        68.71         met
sf       high     1.98     -40       85.88        78.43         met
sf       high     1.98     105       79.42        70.88         met
sf       low      1.62     -40       79.53        68.48         met
sf       low      1.62     105       75.48        63.29         met
sf       low      1.98     -40       80.94        72.09         met
sf       low      1.98     105       75.38        65.3          met
fs       high     1.62     -40       86.55        75.28         met
fs       high     1.62     105       78.76        68.08         met
fs       high     1.98     -40       85.43        77.66         met
fs       high     1.98     105       78.35        69.9          met
fs       low      1.62     -40       84.61        71.04         met
fs       low      1.62     105       77.2         64.42         met
fs       low      1.98     -40       81.17        71.98         met
fs       low      1.98     105       75.63        65.66         met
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
tt       typical  1.62     -40       78.91        73.02         met
tt       typical  1.62     105       72.98        65.59         met
tt       typical  1.98     -40       80.94        75.88         met
tt       typical  1.98     105       74.19        67.5          met
ss       typical  1.62     -40       78.85        72.38         met
ss       typical  1.62     105       73.22        65.47         met
ss       typical  1.98     -40       80.97        75.79         met
ss       typical  1.98     105       74.47        67.65         met
ff       typical  1.62     -40       78.93        73.28         met
ff       typical  1.62     105       72.74        65.42         met
ff       typical  1.98     -40       80.91        75.88         met
ff       typical  1.98     105       73.91        67.21         met
sf       typical  1.62     -40       78.42        72.87         met
sf       typical  1.62     105       73.31        66.08         met
sf       typical  1.98     -40       81           76.07         met
sf       typical  1.98     105       74.61        67.96         met
fs       typical  1.62     -40       78.94        72.52         met
fs       typical  1.62     105       72.85        65.29         met
fs       typical  1.98     -40       80.83        75.6          met
fs       typical  1.98     105       73.93        67.21         met
tt       high     1.62     -40       79.97        74.58         met
tt       high     1.62     105       73.72        66.83         met
tt       high     1.98     -40       82.18        77.5          met
tt       high     1.98     105       75.04        68.73         met
tt       low      1.62     -40       77.75        71.15         met
tt       low      1.62     105       72.2         64.12         met
tt       low      1.98     -40       79.57        73.98         met
tt       low      1.98     105       73.29        66.07         met
ss       high     1.62     -40       79.95        74.06         met
ss       high     1.62     105       74.06        66.86         met
ss       high     1.98     -40       82.26        77.47         met
ss       high     1.98     105       75.42        69.02         met
ss       low      1.62     -40       77.61        70.34         met
ss       low      1.62     105       72.33        63.81         met
ss       low      1.98     -40       79.53        73.79         met
ss       low      1.98     105       73.44        66.07         met
ff       high     1.62     -40       79.93        74.75         met
ff       high     1.62     105       73.36        66.52         met
ff       high     1.98     -40       82.09        77.41         met
ff       high     1.98     105       74.63        68.31         met
ff       low      1.62     -40       77.83        71.54         met
ff       low      1.62     105       72.1         64.1          met
ff       low      1.98     -40       79.61        74.08         met
ff       low      1.98     105       73.15        65.94         met
sf       high     1.62     -40       79.61        74.54         met
sf       high     1.62     105       74.17        67.43         met
sf       high     1.98     -40       82.28        77.73         met
sf       high     1.98     105       75.59        69.33         met
sf       low      1.62     -40       76.93        70.75         met
sf       low      1.62     105       72.38        64.5          met
sf       low      1.98     -40       79.57        74.13         met
sf       low      1.98     105       73.54        66.37         met
fs       high     1.62     -40       79.92        74.07         met
fs       high     1.62     105       73.42        66.39         met
fs       high     1.98     -40       81.97        77.13         met
fs       high     1.98     105       74.6         68.26         met
fs       low      1.62     -40       77.86        70.65         met
fs       low      1.62     105       72.27        63.98         met
fs       low      1.98     -40       79.57        73.81         met
fs       low      1.98     105       73.24        65.98         met
=======  =======  =======  ========  ===========  ============  ======
