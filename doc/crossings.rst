Crossings
=========

The five corners of the specification pair the slow process with the low supply and the fast process with the high supply. This page holds one run of the track-and-hold's shortest testbenches (function, settle_fast, settle_slow, droop, loop_fast, loop_slow) at the crossings of the supply, temperature and process ranges that those corners leave out. Every transistor corner of the PDK (tt, ss, ff, sf and fs) is run at both supply ends (1.62 and 1.98 V) and both temperature ends (-40 and 105 C), first with typical resistors and capacitors and then with both at their high and at their low end.

Each case is one ``signoff sim`` run with one ngspice thread on the netlists that the configuration names (the extraction of each drawn block), in a folder of its own under ``build/crossings/runs``. The cases run on a copy of the project, so edits made during the run cannot reach them. Each figure is judged against every row of the sign-off configuration that uses it. A case that crashed or gave no figure is a miss, and a case that signoff refused is not run.

You run the set with ``make crossings``, which copies the work tree, or with ``python3 tools/crossings.py --commit REV`` for a commit, and ``--table-only`` rewrites this page from the last results. Run it once before the corners count as closed, and keep each case that misses as a project row or list it as pending. The rows function_tt and droop bind only at their named corners in sign-off, so here they show how far from those corners their figures hold.

Run
---

The table comes from commit 41711f1. It was made by this command:

::

   python3 tools/crossings.py --jobs 6 --commit HEAD

Of 360 cases, 360 met every row, 0 missed at least one and 0 were not run.

Misses
------

Every case met every row.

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
tt       typical  1.62     -40       2.346     0.0274     met
tt       typical  1.62     105       2.413     0.03326    met
tt       typical  1.98     -40       3.443     0.02151    met
tt       typical  1.98     105       3.532     0.02989    met
ss       typical  1.62     -40       2.227     0.02574    met
ss       typical  1.62     105       2.371     0.03286    met
ss       typical  1.98     -40       3.323     0.023      met
ss       typical  1.98     105       3.47      0.02905    met
ff       typical  1.62     -40       2.471     0.02963    met
ff       typical  1.62     105       2.431     0.03322    met
ff       typical  1.98     -40       3.588     0.02398    met
ff       typical  1.98     105       3.575     0.03025    met
sf       typical  1.62     -40       2.426     0.02633    met
sf       typical  1.62     105       2.55      0.03292    met
sf       typical  1.98     -40       3.516     0.02385    met
sf       typical  1.98     105       3.659     0.02928    met
fs       typical  1.62     -40       2.263     0.02988    met
fs       typical  1.62     105       2.272     0.03257    met
fs       typical  1.98     -40       3.364     0.02425    met
fs       typical  1.98     105       3.391     0.02991    met
tt       high     1.62     -40       2.101     0.03711    met
tt       high     1.62     105       2.148     0.04068    met
tt       high     1.98     -40       3.073     0.02949    met
tt       high     1.98     105       3.14      0.03344    met
tt       low      1.62     -40       2.652     0.02283    met
tt       low      1.62     105       2.736     0.02948    met
tt       low      1.98     -40       3.902     0.0211     met
tt       low      1.98     105       4.008     0.02641    met
ss       high     1.62     -40       1.995     0.03542    met
ss       high     1.62     105       2.11      0.03745    met
ss       high     1.98     -40       2.964     0.02724    met
ss       high     1.98     105       3.084     0.03341    met
ss       low      1.62     -40       2.52      0.02447    met
ss       low      1.62     105       2.69      0.02937    met
ss       low      1.98     -40       3.766     0.02193    met
ss       low      1.98     105       3.94      0.02724    met
ff       high     1.62     -40       2.213     0.03873    met
ff       high     1.62     105       2.169     0.06268    met
ff       high     1.98     -40       3.204     0.03174    met
ff       high     1.98     105       3.182     0.0329     met
ff       low      1.62     -40       2.791     0.02129    met
ff       low      1.62     105       2.751     0.03046    met
ff       low      1.98     -40       4.063     0.01944    met
ff       low      1.98     105       4.053     0.02735    met
sf       high     1.62     -40       2.17      0.03692    met
sf       high     1.62     105       2.271     0.03792    met
sf       high     1.98     -40       3.136     0.02787    met
sf       high     1.98     105       3.254     0.03392    met
sf       low      1.62     -40       2.743     0.02444    met
sf       low      1.62     105       2.895     0.02911    met
sf       low      1.98     -40       3.986     0.02281    met
sf       low      1.98     105       4.155     0.02753    met
fs       high     1.62     -40       2.031     0.03858    met
fs       high     1.62     105       2.03      0.07198    met
fs       high     1.98     -40       3.005     0.03151    met
fs       high     1.98     105       3.02      0.03204    met
fs       low      1.62     -40       2.557     0.02194    met
fs       low      1.62     105       2.568     0.0304     met
fs       low      1.98     -40       3.81      0.01853    met
fs       low      1.98     105       3.843     0.02851    met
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
tt       typical  1.62     -40       0.09245   met
tt       typical  1.62     105       0.1246    met
tt       typical  1.98     -40       0.07522   met
tt       typical  1.98     105       0.1135    met
ss       typical  1.62     -40       0.0916    met
ss       typical  1.62     105       0.121     met
ss       typical  1.98     -40       0.07347   met
ss       typical  1.98     105       0.1092    met
ff       typical  1.62     -40       0.09324   met
ff       typical  1.62     105       0.1277    met
ff       typical  1.98     -40       0.07694   met
ff       typical  1.98     105       0.1177    met
sf       typical  1.62     -40       0.1008    met
sf       typical  1.62     105       0.1218    met
sf       typical  1.98     -40       0.07589   met
sf       typical  1.98     105       0.1093    met
fs       typical  1.62     -40       0.08814   met
fs       typical  1.62     105       0.1329    met
fs       typical  1.98     -40       0.07488   met
fs       typical  1.98     105       0.1196    met
tt       high     1.62     -40       0.1234    met
tt       high     1.62     105       0.1547    met
tt       high     1.98     -40       0.08585   met
tt       high     1.98     105       0.1207    met
tt       low      1.62     -40       0.08006   met
tt       low      1.62     105       0.1198    met
tt       low      1.98     -40       0.06658   met
tt       low      1.98     105       0.1081    met
ss       high     1.62     -40       0.1242    met
ss       high     1.62     105       0.1374    met
ss       high     1.98     -40       0.08477   met
ss       high     1.98     105       0.1161    met
ss       low      1.62     -40       0.07747   met
ss       low      1.62     105       0.1142    met
ss       low      1.98     -40       0.06411   met
ss       low      1.98     105       0.1032    met
ff       high     1.62     -40       0.1282    met
ff       high     1.62     105       0.2225    met
ff       high     1.98     -40       0.08704   met
ff       high     1.98     105       0.1322    met
ff       low      1.62     -40       0.0822    met
ff       low      1.62     105       0.128     met
ff       low      1.98     -40       0.06912   met
ff       low      1.98     105       0.1135    met
sf       high     1.62     -40       0.1561    met
sf       high     1.62     105       0.1366    met
sf       high     1.98     -40       0.08898   met
sf       high     1.98     105       0.1175    met
sf       low      1.62     -40       0.08496   met
sf       low      1.62     105       0.1134    met
sf       low      1.98     -40       0.06508   met
sf       low      1.98     105       0.1023    met
fs       high     1.62     -40       0.1136    met
fs       high     1.62     105       0.2413    met
fs       high     1.98     -40       0.08309   met
fs       high     1.98     105       0.1352    met
fs       low      1.62     -40       0.07945   met
fs       low      1.62     105       0.1364    met
fs       low      1.98     -40       0.06877   met
fs       low      1.98     105       0.1191    met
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
tt       typical  1.62     -40       0.08473   met
tt       typical  1.62     105       0.1039    met
tt       typical  1.98     -40       0.05914   met
tt       typical  1.98     105       0.08812   met
ss       typical  1.62     -40       0.07922   met
ss       typical  1.62     105       0.09582   met
ss       typical  1.98     -40       0.05346   met
ss       typical  1.98     105       0.08046   met
ff       typical  1.62     -40       0.09119   met
ff       typical  1.62     105       0.1139    met
ff       typical  1.98     -40       0.0654    met
ff       typical  1.98     105       0.09626   met
sf       typical  1.62     -40       0.09229   met
sf       typical  1.62     105       0.09833   met
sf       typical  1.98     -40       0.05588   met
sf       typical  1.98     105       0.08115   met
fs       typical  1.62     -40       0.08445   met
fs       typical  1.62     105       0.1096    met
fs       typical  1.98     -40       0.06389   met
fs       typical  1.98     105       0.09523   met
tt       high     1.62     -40       0.1177    met
tt       high     1.62     105       0.1298    met
tt       high     1.98     -40       0.08148   met
tt       high     1.98     105       0.11      met
tt       low      1.62     -40       0.05966   met
tt       low      1.62     105       0.08158   met
tt       low      1.98     -40       0.04199   met
tt       low      1.98     105       0.0694    met
ss       high     1.62     -40       0.1115    met
ss       high     1.62     105       0.1215    met
ss       high     1.98     -40       0.07496   met
ss       high     1.98     105       0.1017    met
ss       low      1.62     -40       0.055     met
ss       low      1.62     105       0.0741    met
ss       low      1.98     -40       0.03728   met
ss       low      1.98     105       0.06243   met
ff       high     1.62     -40       0.1253    met
ff       high     1.62     105       0.1388    met
ff       high     1.98     -40       0.08861   met
ff       high     1.98     105       0.1185    met
ff       low      1.62     -40       0.06525   met
ff       low      1.62     105       0.09118   met
ff       low      1.98     -40       0.04727   met
ff       low      1.98     105       0.07695   met
sf       high     1.62     -40       0.129     met
sf       high     1.62     105       0.1255    met
sf       high     1.98     -40       0.07908   met
sf       high     1.98     105       0.1034    met
sf       low      1.62     -40       0.06627   met
sf       low      1.62     105       0.07541   met
sf       low      1.98     -40       0.03848   met
sf       low      1.98     105       0.06236   met
fs       high     1.62     -40       0.1146    met
fs       high     1.62     105       0.1331    met
fs       high     1.98     -40       0.08571   met
fs       high     1.98     105       0.1163    met
fs       low      1.62     -40       0.06101   met
fs       low      1.62     105       0.08804   met
fs       low      1.98     -40       0.04679   met
fs       low      1.98     105       0.07683   met
=======  =======  =======  ========  ========  ======

droop
~~~~~

=====  ========  ===============
Row    Figure    Limit
=====  ========  ===============
droop  droop_mv  at most 0.25 mV
=====  ========  ===============

=======  =======  =======  ========  ========  ======
Process  R and C  vdd (V)  Temp (C)  droop_mv  Status
=======  =======  =======  ========  ========  ======
tt       typical  1.62     -40       0.09507   met
tt       typical  1.62     105       0.1333    met
tt       typical  1.98     -40       0.07738   met
tt       typical  1.98     105       0.1217    met
ss       typical  1.62     -40       0.09386   met
ss       typical  1.62     105       0.1298    met
ss       typical  1.98     -40       0.07533   met
ss       typical  1.98     105       0.1174    met
ff       typical  1.62     -40       0.09621   met
ff       typical  1.62     105       0.1345    met
ff       typical  1.98     -40       0.07939   met
ff       typical  1.98     105       0.1256    met
sf       typical  1.62     -40       0.1028    met
sf       typical  1.62     105       0.1306    met
sf       typical  1.98     -40       0.0776    met
sf       typical  1.98     105       0.1175    met
fs       typical  1.62     -40       0.09131   met
fs       typical  1.62     105       0.1411    met
fs       typical  1.98     -40       0.07747   met
fs       typical  1.98     105       0.1275    met
tt       high     1.62     -40       0.1265    met
tt       high     1.62     105       0.1627    met
tt       high     1.98     -40       0.08833   met
tt       high     1.98     105       0.1281    met
tt       low      1.62     -40       0.08226   met
tt       low      1.62     105       0.1295    met
tt       low      1.98     -40       0.06846   met
tt       low      1.98     105       0.1169    met
ss       high     1.62     -40       0.127     met
ss       high     1.62     105       0.1457    met
ss       high     1.98     -40       0.08694   met
ss       high     1.98     105       0.1238    met
ss       low      1.62     -40       0.0793    met
ss       low      1.62     105       0.1237    met
ss       low      1.98     -40       0.0657    met
ss       low      1.98     105       0.1119    met
ff       high     1.62     -40       0.1318    met
ff       high     1.62     105       0.2294    met
ff       high     1.98     -40       0.08977   met
ff       high     1.98     105       0.139     met
ff       low      1.62     -40       0.08481   met
ff       low      1.62     105       0.1362    met
ff       low      1.98     -40       0.07131   met
ff       low      1.98     105       0.1224    met
sf       high     1.62     -40       0.1589    met
sf       high     1.62     105       0.1449    met
sf       high     1.98     -40       0.09103   met
sf       high     1.98     105       0.1253    met
sf       low      1.62     -40       0.08638   met
sf       low      1.62     105       0.1227    met
sf       low      1.98     -40       0.06652   met
sf       low      1.98     105       0.1108    met
fs       high     1.62     -40       0.1171    met
fs       high     1.62     105       0.2492    met
fs       high     1.98     -40       0.08587   met
fs       high     1.98     105       0.1417    met
fs       low      1.62     -40       0.08244   met
fs       low      1.62     105       0.1467    met
fs       low      1.98     -40       0.07119   met
fs       low      1.98     105       0.1285    met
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
tt       typical  1.62     -40       79.96        67.1          met
tt       typical  1.62     105       74.11        61.06         met
tt       typical  1.98     -40       80.03        70.35         met
tt       typical  1.98     105       73.91        63.3          met
ss       typical  1.62     -40       81.52        66.48         met
ss       typical  1.62     105       74.78        60.42         met
ss       typical  1.98     -40       80.09        69.73         met
ss       typical  1.98     105       74.09        62.96         met
ff       typical  1.62     -40       79.28        67.47         met
ff       typical  1.62     105       73.66        60.92         met
ff       typical  1.98     -40       80.05        70.64         met
ff       typical  1.98     105       73.75        63.22         met
sf       typical  1.62     -40       78.74        67.07         met
sf       typical  1.62     105       74.05        61.4          met
sf       typical  1.98     -40       80.13        70.65         met
sf       typical  1.98     105       74.23        63.64         met
fs       typical  1.62     -40       82.16        67.95         met
fs       typical  1.62     105       74.92        61.63         met
fs       typical  1.98     -40       80.03        70.19         met
fs       typical  1.98     105       73.94        63.46         met
tt       high     1.62     -40       81.95        70.02         met
tt       high     1.62     105       75.73        63.61         met
tt       high     1.98     -40       82.56        73.47         met
tt       high     1.98     105       75.87        65.92         met
tt       low      1.62     -40       77.8         63.72         met
tt       low      1.62     105       72.34        58.06         met
tt       low      1.98     -40       77.17        66.71         met
tt       low      1.98     105       71.72        60.22         met
ss       high     1.62     -40       83.31        69.34         met
ss       high     1.62     105       76.46        63.12         met
ss       high     1.98     -40       82.69        72.97         met
ss       high     1.98     105       76.18        65.75         met
ss       low      1.62     -40       79.68        63.27         met
ss       low      1.62     105       72.97        57.29         met
ss       low      1.98     -40       77.15        65.94         met
ss       low      1.98     105       71.73        59.68         met
ff       high     1.62     -40       81.28        70.33         met
ff       high     1.62     105       75.15        63.34         met
ff       high     1.98     -40       82.47        73.63         met
ff       high     1.98     105       75.52        65.67         met
ff       low      1.62     -40       77.06        64.11         met
ff       low      1.62     105       72.05        58.07         met
ff       low      1.98     -40       77.32        67.15         met
ff       low      1.98     105       71.76        60.33         met
sf       high     1.62     -40       81.05        70.21         met
sf       high     1.62     105       75.93        64.16         met
sf       high     1.98     -40       82.75        73.85         met
sf       high     1.98     105       76.4         66.45         met
sf       low      1.62     -40       75.96        63.26         met
sf       low      1.62     105       71.95        58.15         met
sf       low      1.98     -40       77.15        66.89         met
sf       low      1.98     105       71.78        60.33         met
fs       high     1.62     -40       83.56        70.36         met
fs       high     1.62     105       76.01        63.68         met
fs       high     1.98     -40       82.35        73.11         met
fs       high     1.98     105       75.52        65.7          met
fs       low      1.62     -40       80.89        65.33         met
fs       low      1.62     105       73.92        59.4          met
fs       low      1.98     -40       77.43        66.8          met
fs       low      1.98     105       72.25        60.89         met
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
tt       typical  1.62     -40       76.36        69.18         met
tt       typical  1.62     105       70.28        61.63         met
tt       typical  1.98     -40       78.29        72.01         met
tt       typical  1.98     105       71.44        63.54         met
ss       typical  1.62     -40       76.27        68.43         met
ss       typical  1.62     105       70.48        61.4          met
ss       typical  1.98     -40       78.29        71.86         met
ss       typical  1.98     105       71.67        63.62         met
ff       typical  1.62     -40       76.41        69.51         met
ff       typical  1.62     105       70.1         61.53         met
ff       typical  1.98     -40       78.29        72.05         met
ff       typical  1.98     105       71.22        63.33         met
sf       typical  1.62     -40       75.86        69.07         met
sf       typical  1.62     105       70.56        62.06         met
sf       typical  1.98     -40       78.32        72.18         met
sf       typical  1.98     105       71.8         63.93         met
fs       typical  1.62     -40       76.4         68.63         met
fs       typical  1.62     105       70.22        61.4          met
fs       typical  1.98     -40       78.19        71.75         met
fs       typical  1.98     105       71.26        63.35         met
tt       high     1.62     -40       77.66        71.03         met
tt       high     1.62     105       71.26        63.13         met
tt       high     1.98     -40       79.79        73.92         met
tt       high     1.98     105       72.53        65.03         met
tt       low      1.62     -40       74.9         66.95         met
tt       low      1.62     105       69.23        59.84         met
tt       low      1.98     -40       76.61        69.76         met
tt       low      1.98     105       70.26        61.81         met
ss       high     1.62     -40       77.62        70.41         met
ss       high     1.62     105       71.55        63.06         met
ss       high     1.98     -40       79.84        73.84         met
ss       high     1.98     105       72.86        65.24         met
ss       low      1.62     -40       74.74        66.02         met
ss       low      1.62     105       69.3         59.43         met
ss       low      1.98     -40       76.54        69.51         met
ss       low      1.98     105       70.36        61.73         met
ff       high     1.62     -40       77.66        71.26         met
ff       high     1.62     105       70.96        62.9          met
ff       high     1.98     -40       79.72        73.88         met
ff       high     1.98     105       72.18        64.68         met
ff       low      1.62     -40       75.02        67.41         met
ff       low      1.62     105       69.19        59.91         met
ff       low      1.98     -40       76.69        69.9          met
ff       low      1.98     105       70.18        61.75         met
sf       high     1.62     -40       77.29        71            met
sf       high     1.62     105       71.67        63.67         met
sf       high     1.98     -40       79.86        74.12         met
sf       high     1.98     105       73.04        65.56         met
sf       low      1.62     -40       74.1         66.63         met
sf       low      1.62     105       69.36        60.17         met
sf       low      1.98     -40       76.6         69.9          met
sf       low      1.98     105       70.46        62.04         met
fs       high     1.62     -40       77.63        70.49         met
fs       high     1.62     105       71.03        62.76         met
fs       high     1.98     -40       79.6         73.58         met
fs       high     1.98     105       72.17        64.66         met
fs       low      1.62     -40       75.01        66.38         met
fs       low      1.62     105       69.38        59.77         met
fs       low      1.98     -40       76.62        69.59         met
fs       low      1.98     105       70.28        61.81         met
=======  =======  =======  ========  ===========  ============  ======
