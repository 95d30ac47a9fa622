Crossings
=========

The five corners of the specification pair the slow process with the low supply and the fast process with the high supply. This page holds one run of the track-and-hold's shortest testbenches (settle_fast, droop) at the crossings of the supply, temperature and process ranges that those corners leave out. Every transistor corner of the PDK (tt, ss, ff, sf and fs) is run at both supply ends (1.62 and 1.98 V) and both temperature ends (-40 and 105 C), first with typical resistors and capacitors and then with both at their high and at their low end.

Each case is one ``signoff sim`` run with one ngspice thread on the netlists that the configuration names (the extraction of each drawn block), in a folder of its own under ``build/crossings/runs``. The cases run on a copy of the project, so edits made during the run cannot reach them. Each figure is judged against every row of the sign-off configuration that uses it. A case that crashed or gave no figure is a miss, and a case that signoff refused is not run.

You run the set with ``make crossings``, which copies the work tree, or with ``python3 tools/crossings.py --commit REV`` for a commit, and ``--table-only`` rewrites this page from the last results. Run it once before the corners count as closed, and keep each case that misses as a project row or list it as pending. The rows function_tt and droop bind only at their named corners in sign-off, so here they show how far from those corners their figures hold.

Run
---

The table comes from commit 109998b. It was made by this command:

::

   python3 tools/crossings.py --jobs 8 --commit 109998b --benches settle_fast,droop --table build/crossings_resized.rst

Of 120 cases, 118 met every row, 2 missed at least one and 0 were not run.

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
