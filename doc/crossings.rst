Crossings
=========

The five corners of the specification pair the slow process with the low supply and the fast process with the high supply. This page holds one run of the track-and-hold's shortest testbenches (function, settle_fast, settle_slow, droop, loop_fast, loop_slow) at the crossings of the supply, temperature and process ranges that those corners leave out. Every transistor corner of the PDK (tt, ss, ff, sf and fs) is run at both supply ends (1.62 and 1.98 V) and both temperature ends (-40 and 105 C), first with typical resistors and capacitors and then with both at their high and at their low end.

Each case is one ``signoff sim`` run with one ngspice thread on the netlists that the configuration names (the extraction of each drawn block), in a folder of its own under ``build/crossings/runs``. The cases run on a copy of the project, so edits made during the run cannot reach them. Each figure is judged against every row of the sign-off configuration that uses it. A case that crashed or gave no figure is a miss, and a case that signoff refused is not run.

You run the set with ``make crossings``, which copies the work tree, or with ``python3 tools/crossings.py --commit REV`` for a commit, and ``--table-only`` rewrites this page from the last results. Run it once before the corners count as closed, and keep each case that misses as a project row or list it as pending. The rows function_tt and droop bind only at their named corners in sign-off, so here they show how far from those corners their figures hold.

Run
---

The table comes from commit 109998b. It was made by this command:

::

   python3 tools/crossings.py --jobs 8 --commit 109998b

Of 360 cases, 358 met every row, 2 missed at least one and 0 were not run.

Misses
------

=====  =======  =======  =======  ========  =====  ======  ===============  ======  =================
Bench  Process  R and C  vdd (V)  Temp (C)  Row    Value   Limit            Status  Reason
=====  =======  =======  =======  ========  =====  ======  ===============  ======  =================
droop  ff       high     1.62     105       droop  0.2886  at most 0.25 mV  missed  outside the limit
droop  fs       high     1.62     105       droop  0.3128  at most 0.25 mV  missed  outside the limit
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
tt       typical  1.62     -40       2.344     0.02789    met
tt       typical  1.62     105       2.394     0.03461    met
tt       typical  1.98     -40       3.441     0.02215    met
tt       typical  1.98     105       3.514     0.03112    met
ss       typical  1.62     -40       2.225     0.02571    met
ss       typical  1.62     105       2.353     0.03408    met
ss       typical  1.98     -40       3.319     0.0223     met
ss       typical  1.98     105       3.452     0.03022    met
ff       typical  1.62     -40       2.469     0.03012    met
ff       typical  1.62     105       2.409     0.03455    met
ff       typical  1.98     -40       3.586     0.02451    met
ff       typical  1.98     105       3.554     0.03158    met
sf       typical  1.62     -40       2.424     0.02694    met
sf       typical  1.62     105       2.537     0.03413    met
sf       typical  1.98     -40       3.514     0.02346    met
sf       typical  1.98     105       3.645     0.03039    met
fs       typical  1.62     -40       2.261     0.03044    met
fs       typical  1.62     105       2.243     0.03402    met
fs       typical  1.98     -40       3.361     0.02478    met
fs       typical  1.98     105       3.364     0.03123    met
tt       high     1.62     -40       2.099     0.03773    met
tt       high     1.62     105       2.142     0.04548    met
tt       high     1.98     -40       3.071     0.03023    met
tt       high     1.98     105       3.134     0.03475    met
tt       low      1.62     -40       2.638     0.02245    met
tt       low      1.62     105       2.697     0.03045    met
tt       low      1.98     -40       3.887     0.02069    met
tt       low      1.98     105       3.97      0.02705    met
ss       high     1.62     -40       1.993     0.03605    met
ss       high     1.62     105       2.104     0.03873    met
ss       high     1.98     -40       2.961     0.02785    met
ss       high     1.98     105       3.078     0.03469    met
ss       low      1.62     -40       2.505     0.02406    met
ss       low      1.62     105       2.652     0.02905    met
ss       low      1.98     -40       3.75      0.02157    met
ss       low      1.98     105       3.902     0.02669    met
ff       high     1.62     -40       2.211     0.03937    met
ff       high     1.62     105       2.156     0.06171    met
ff       high     1.98     -40       3.201     0.03236    met
ff       high     1.98     105       3.172     0.03424    met
ff       low      1.62     -40       2.779     0.02162    met
ff       low      1.62     105       2.711     0.03153    met
ff       low      1.98     -40       4.049     0.01896    met
ff       low      1.98     105       4.014     0.02848    met
sf       high     1.62     -40       2.168     0.03758    met
sf       high     1.62     105       2.266     0.03915    met
sf       high     1.98     -40       3.134     0.02843    met
sf       high     1.98     105       3.248     0.03514    met
sf       low      1.62     -40       2.732     0.02405    met
sf       low      1.62     105       2.862     0.02882    met
sf       low      1.98     -40       3.972     0.02241    met
sf       low      1.98     105       4.124     0.02694    met
fs       high     1.62     -40       2.028     0.03924    met
fs       high     1.62     105       2.023     0.07105    met
fs       high     1.98     -40       3.002     0.03216    met
fs       high     1.98     105       3.004     0.03347    met
fs       low      1.62     -40       2.541     0.02229    met
fs       low      1.62     105       2.52      0.03146    met
fs       low      1.98     -40       3.793     0.01815    met
fs       low      1.98     105       3.799     0.02855    met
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
tt       typical  1.62     -40       0.09402   met
tt       typical  1.62     105       0.1259    met
tt       typical  1.98     -40       0.07585   met
tt       typical  1.98     105       0.1153    met
ss       typical  1.62     -40       0.09314   met
ss       typical  1.62     105       0.1224    met
ss       typical  1.98     -40       0.07393   met
ss       typical  1.98     105       0.1106    met
ff       typical  1.62     -40       0.09512   met
ff       typical  1.62     105       0.1278    met
ff       typical  1.98     -40       0.07782   met
ff       typical  1.98     105       0.1197    met
sf       typical  1.62     -40       0.103     met
sf       typical  1.62     105       0.1231    met
sf       typical  1.98     -40       0.07643   met
sf       typical  1.98     105       0.1106    met
fs       typical  1.62     -40       0.08995   met
fs       typical  1.62     105       0.1345    met
fs       typical  1.98     -40       0.0758    met
fs       typical  1.98     105       0.1215    met
tt       high     1.62     -40       0.1376    met
tt       high     1.62     105       0.1757    met
tt       high     1.98     -40       0.08705   met
tt       high     1.98     105       0.1247    met
tt       low      1.62     -40       0.08114   met
tt       low      1.62     105       0.1215    met
tt       low      1.98     -40       0.06708   met
tt       low      1.98     105       0.1094    met
ss       high     1.62     -40       0.1374    met
ss       high     1.62     105       0.1467    met
ss       high     1.98     -40       0.08562   met
ss       high     1.98     105       0.1182    met
ss       low      1.62     -40       0.07848   met
ss       low      1.62     105       0.1155    met
ss       low      1.98     -40       0.06448   met
ss       low      1.98     105       0.1042    met
ff       high     1.62     -40       0.1473    met
ff       high     1.62     105       0.2864    met
ff       high     1.98     -40       0.08884   met
ff       high     1.98     105       0.1439    met
ff       low      1.62     -40       0.08349   met
ff       low      1.62     105       0.1302    met
ff       low      1.98     -40       0.06983   met
ff       low      1.98     105       0.1153    met
sf       high     1.62     -40       0.1846    met
sf       high     1.62     105       0.1447    met
sf       high     1.98     -40       0.09004   met
sf       high     1.98     105       0.1197    met
sf       low      1.62     -40       0.08661   met
sf       low      1.62     105       0.1147    met
sf       low      1.98     -40       0.06555   met
sf       low      1.98     105       0.1032    met
fs       high     1.62     -40       0.1266    met
fs       high     1.62     105       0.3098    met
fs       high     1.98     -40       0.08476   met
fs       high     1.98     105       0.1493    met
fs       low      1.62     -40       0.08055   met
fs       low      1.62     105       0.1372    met
fs       low      1.98     -40       0.06949   met
fs       low      1.98     105       0.1204    met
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
tt       typical  1.62     -40       0.08892   met
tt       typical  1.62     105       0.1089    met
tt       typical  1.98     -40       0.06175   met
tt       typical  1.98     105       0.09153   met
ss       typical  1.62     -40       0.08337   met
ss       typical  1.62     105       0.09995   met
ss       typical  1.98     -40       0.05594   met
ss       typical  1.98     105       0.08348   met
ff       typical  1.62     -40       0.09552   met
ff       typical  1.62     105       0.1196    met
ff       typical  1.98     -40       0.06817   met
ff       typical  1.98     105       0.1003    met
sf       typical  1.62     -40       0.09785   met
sf       typical  1.62     105       0.1026    met
sf       typical  1.98     -40       0.05865   met
sf       typical  1.98     105       0.08425   met
fs       typical  1.62     -40       0.0881    met
fs       typical  1.62     105       0.1152    met
fs       typical  1.98     -40       0.06642   met
fs       typical  1.98     105       0.09916   met
tt       high     1.62     -40       0.1232    met
tt       high     1.62     105       0.1344    met
tt       high     1.98     -40       0.08441   met
tt       high     1.98     105       0.1141    met
tt       low      1.62     -40       0.0635    met
tt       low      1.62     105       0.08531   met
tt       low      1.98     -40       0.04456   met
tt       low      1.98     105       0.07249   met
ss       high     1.62     -40       0.1167    met
ss       high     1.62     105       0.1261    met
ss       high     1.98     -40       0.07773   met
ss       high     1.98     105       0.1055    met
ss       low      1.62     -40       0.05885   met
ss       low      1.62     105       0.07756   met
ss       low      1.98     -40       0.03973   met
ss       low      1.98     105       0.06531   met
ff       high     1.62     -40       0.1316    met
ff       high     1.62     105       0.1427    met
ff       high     1.98     -40       0.09175   met
ff       high     1.98     105       0.1229    met
ff       low      1.62     -40       0.0692    met
ff       low      1.62     105       0.09525   met
ff       low      1.98     -40       0.04999   met
ff       low      1.98     105       0.08026   met
sf       high     1.62     -40       0.1361    met
sf       high     1.62     105       0.1302    met
sf       high     1.98     -40       0.08217   met
sf       high     1.98     105       0.1072    met
sf       low      1.62     -40       0.07173   met
sf       low      1.62     105       0.07904   met
sf       low      1.98     -40       0.04124   met
sf       low      1.98     105       0.0653    met
fs       high     1.62     -40       0.1194    met
fs       high     1.62     105       0.1371    met
fs       high     1.98     -40       0.08857   met
fs       high     1.98     105       0.1207    met
fs       low      1.62     -40       0.06433   met
fs       low      1.62     105       0.09194   met
fs       low      1.98     -40       0.04928   met
fs       low      1.98     105       0.0801    met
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
tt       typical  1.62     -40       0.09526   met
tt       typical  1.62     105       0.1311    met
tt       typical  1.98     -40       0.07695   met
tt       typical  1.98     105       0.1204    met
ss       typical  1.62     -40       0.09424   met
ss       typical  1.62     105       0.1283    met
ss       typical  1.98     -40       0.07493   met
ss       typical  1.98     105       0.1162    met
ff       typical  1.62     -40       0.09638   met
ff       typical  1.62     105       0.1305    met
ff       typical  1.98     -40       0.07894   met
ff       typical  1.98     105       0.1239    met
sf       typical  1.62     -40       0.1037    met
sf       typical  1.62     105       0.1291    met
sf       typical  1.98     -40       0.0773    met
sf       typical  1.98     105       0.1163    met
fs       typical  1.62     -40       0.09138   met
fs       typical  1.62     105       0.1382    met
fs       typical  1.98     -40       0.07694   met
fs       typical  1.98     105       0.1253    met
tt       high     1.62     -40       0.1393    met
tt       high     1.62     105       0.1799    met
tt       high     1.98     -40       0.08836   met
tt       high     1.98     105       0.1287    met
tt       low      1.62     -40       0.08202   met
tt       low      1.62     105       0.128     met
tt       low      1.98     -40       0.06795   met
tt       low      1.98     105       0.1155    met
ss       high     1.62     -40       0.139     met
ss       high     1.62     105       0.1517    met
ss       high     1.98     -40       0.08685   met
ss       high     1.98     105       0.1231    met
ss       low      1.62     -40       0.07914   met
ss       low      1.62     105       0.1223    met
ss       low      1.98     -40       0.06523   met
ss       low      1.98     105       0.1105    met
ff       high     1.62     -40       0.1489    met
ff       high     1.62     105       0.2886    missed droop
ff       high     1.98     -40       0.09008   met
ff       high     1.98     105       0.1466    met
ff       low      1.62     -40       0.08451   met
ff       low      1.62     105       0.1346    met
ff       low      1.98     -40       0.07077   met
ff       low      1.98     105       0.1209    met
sf       high     1.62     -40       0.1861    met
sf       high     1.62     105       0.1499    met
sf       high     1.98     -40       0.0912    met
sf       high     1.98     105       0.1247    met
sf       low      1.62     -40       0.08656   met
sf       low      1.62     105       0.1215    met
sf       low      1.98     -40       0.06613   met
sf       low      1.98     105       0.1095    met
fs       high     1.62     -40       0.1282    met
fs       high     1.62     105       0.3128    missed droop
fs       high     1.98     -40       0.08593   met
fs       high     1.98     105       0.1515    met
fs       low      1.62     -40       0.08195   met
fs       low      1.62     105       0.1433    met
fs       low      1.98     -40       0.07057   met
fs       low      1.98     105       0.1261    met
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
tt       typical  1.62     -40       80.11        67.44         met
tt       typical  1.62     105       74.24        61.36         met
tt       typical  1.98     -40       80.24        70.72         met
tt       typical  1.98     105       74.08        63.63         met
ss       typical  1.62     -40       81.63        66.79         met
ss       typical  1.62     105       74.93        60.75         met
ss       typical  1.98     -40       80.32        70.13         met
ss       typical  1.98     105       74.28        63.32         met
ff       typical  1.62     -40       79.43        67.8          met
ff       typical  1.62     105       73.77        61.2          met
ff       typical  1.98     -40       80.25        70.99         met
ff       typical  1.98     105       73.9         63.52         met
sf       typical  1.62     -40       78.91        67.41         met
sf       typical  1.62     105       74.21        61.74         met
sf       typical  1.98     -40       80.35        71.02         met
sf       typical  1.98     105       74.42        63.99         met
fs       typical  1.62     -40       82.23        68.21         met
fs       typical  1.62     105       74.98        61.85         met
fs       typical  1.98     -40       80.23        70.55         met
fs       typical  1.98     105       74.08        63.73         met
tt       high     1.62     -40       82.07        70.33         met
tt       high     1.62     105       75.83        63.88         met
tt       high     1.98     -40       82.74        73.81         met
tt       high     1.98     105       76           66.21         met
tt       low      1.62     -40       77.98        64.09         met
tt       low      1.62     105       72.52        58.41         met
tt       low      1.98     -40       77.43        67.13         met
tt       low      1.98     105       71.94        60.6          met
ss       high     1.62     -40       83.4         69.63         met
ss       high     1.62     105       76.58        63.42         met
ss       high     1.98     -40       82.89        73.34         met
ss       high     1.98     105       76.35        66.07         met
ss       low      1.62     -40       79.8         63.58         met
ss       low      1.62     105       73.16        57.66         met
ss       low      1.98     -40       77.42        66.38         met
ss       low      1.98     105       71.98        60.09         met
ff       high     1.62     -40       81.4         70.63         met
ff       high     1.62     105       75.23        63.58         met
ff       high     1.98     -40       82.63        73.96         met
ff       high     1.98     105       75.63        65.93         met
ff       low      1.62     -40       77.25        64.48         met
ff       low      1.62     105       72.2         58.39         met
ff       low      1.98     -40       77.56        67.54         met
ff       low      1.98     105       71.95        60.67         met
sf       high     1.62     -40       81.19        70.52         met
sf       high     1.62     105       76.05        64.45         met
sf       high     1.98     -40       82.94        74.2          met
sf       high     1.98     105       76.56        66.76         met
sf       low      1.62     -40       76.16        63.64         met
sf       low      1.62     105       72.16        58.53         met
sf       low      1.98     -40       77.41        67.31         met
sf       low      1.98     105       72.02        60.73         met
fs       high     1.62     -40       83.61        70.61         met
fs       high     1.62     105       76.06        63.88         met
fs       high     1.98     -40       82.52        73.44         met
fs       high     1.98     105       75.62        65.94         met
fs       low      1.62     -40       80.95        65.59         met
fs       low      1.62     105       73.99        59.62         met
fs       low      1.98     -40       77.68        67.21         met
fs       low      1.98     105       72.41        61.19         met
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
tt       typical  1.62     -40       76.31        69.22         met
tt       typical  1.62     105       70.18        61.61         met
tt       typical  1.98     -40       78.25        72.07         met
tt       typical  1.98     105       71.35        63.53         met
ss       typical  1.62     -40       76.22        68.49         met
ss       typical  1.62     105       70.39        61.41         met
ss       typical  1.98     -40       78.25        71.92         met
ss       typical  1.98     105       71.59        63.62         met
ff       typical  1.62     -40       76.35        69.54         met
ff       typical  1.62     105       69.99        61.5          met
ff       typical  1.98     -40       78.25        72.1          met
ff       typical  1.98     105       71.11        63.3          met
sf       typical  1.62     -40       75.8         69.11         met
sf       typical  1.62     105       70.46        62.05         met
sf       typical  1.98     -40       78.29        72.24         met
sf       typical  1.98     105       71.72        63.93         met
fs       typical  1.62     -40       76.35        68.69         met
fs       typical  1.62     105       70.12        61.37         met
fs       typical  1.98     -40       78.15        71.8          met
fs       typical  1.98     105       71.16        63.32         met
tt       high     1.62     -40       77.59        71.06         met
tt       high     1.62     105       71.14        63.09         met
tt       high     1.98     -40       79.74        73.96         met
tt       high     1.98     105       72.42        65            met
tt       low      1.62     -40       74.88        67.03         met
tt       low      1.62     105       69.16        59.86         met
tt       low      1.98     -40       76.59        69.84         met
tt       low      1.98     105       70.2         61.83         met
ss       high     1.62     -40       77.55        70.45         met
ss       high     1.62     105       71.44        63.04         met
ss       high     1.98     -40       79.79        73.89         met
ss       high     1.98     105       72.76        65.22         met
ss       low      1.62     -40       74.72        66.11         met
ss       low      1.62     105       69.24        59.46         met
ss       low      1.98     -40       76.54        69.6          met
ss       low      1.98     105       70.31        61.77         met
ff       high     1.62     -40       77.58        71.28         met
ff       high     1.62     105       70.82        62.85         met
ff       high     1.98     -40       79.67        73.92         met
ff       high     1.98     105       72.05        64.64         met
ff       low      1.62     -40       74.98        67.47         met
ff       low      1.62     105       69.11        59.91         met
ff       low      1.98     -40       76.67        69.98         met
ff       low      1.98     105       70.11        61.75         met
sf       high     1.62     -40       77.22        71.03         met
sf       high     1.62     105       71.55        63.64         met
sf       high     1.98     -40       79.81        74.17         met
sf       high     1.98     105       72.93        65.54         met
sf       low      1.62     -40       74.07        66.69         met
sf       low      1.62     105       69.3         60.2          met
sf       low      1.98     -40       76.59        69.98         met
sf       low      1.98     105       70.41        62.08         met
fs       high     1.62     -40       77.57        70.53         met
fs       high     1.62     105       70.9         62.71         met
fs       high     1.98     -40       79.55        73.61         met
fs       high     1.98     105       72.04        64.62         met
fs       low      1.62     -40       74.99        66.46         met
fs       low      1.62     105       69.3         59.78         met
fs       low      1.98     -40       76.6         69.67         met
fs       low      1.98     105       70.21        61.82         met
=======  =======  =======  ========  ===========  ============  ======
