Block benches at the crossings
==============================

The three corners that CI runs move every range of the specification together. At ss the
transistors are slow, the die is at -40 C, VIN is 1.62 V and the resistors and capacitors are
high, and ff is the opposite in each. The crossings pair the ranges the other way, and each
block's shortest bench is run once at each of them, outside CI.

+--------------------+---------+-------+-------+--------------------------+
| Crossing           | Process | VIN V | Temp  | Resistors and capacitors |
+====================+=========+=======+=======+==========================+
| slow_cold_high     | ss      | 1.98  | -40 C | high                     |
+--------------------+---------+-------+-------+--------------------------+
| fast_hot_low       | ff      | 1.62  | 85 C  | low                      |
+--------------------+---------+-------+-------+--------------------------+
| slow_low_passives  | ss      | 1.62  | -40 C | low                      |
+--------------------+---------+-------+-------+--------------------------+
| fast_high_passives | ff      | 1.98  | 85 C  | high                     |
+--------------------+---------+-------+-------+--------------------------+

Running the crossings
---------------------

Build everything first, then run the target::

    make all
    make crossings

The target runs ``signoff sim benches/crossings.toml BENCH --corner CROSSING`` for ccorange,
senselag, dff, unitres, vipair and vcopair at each crossing, one run at a time. Each run keeps
its deck and log in build/crossings/BENCH.CROSSING/, and its figures go to
build/crossings/BENCH.CROSSING.figures. The target fails when a run fails or prints no figures.
You can run a subset with ``make crossings CROSSING_BENCHES="senselag"``. The configuration has
no rows, so the figures are compared with the limits of the sign-off configuration by hand, as in
the table below. Every cell is simulated from its schematic netlist, ``ddr_vi_pair`` included,
with nominal devices (no mismatch sample).

Results
-------

+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| Bench    | Figure              | slow_cold_high | fast_hot_low | slow_low_passives | fast_high_passives | Limit              | Met      |
+==========+=====================+================+==============+===================+====================+====================+==========+
| ccorange | kvco_mhz_per_v      | 374            | 440          | 414               | 352                | at least 250 MHz/V | yes      |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| ccorange | fmin_ratio          | 0.716          | 0.728        | 0.736             | 0.682              | at least 0.55      | yes      |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| ccorange | fmax_ratio          | 1.215          | 1.168        | 1.170             | 1.229              | at most 1.45       | yes      |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| ccorange | tap0_duty_pct       | 49.9           | 50.7         | 48.2              | 50.9               | 47 to 53 %         | yes      |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| ccorange | tap2_duty_pct       | 49.9           | 51.2         | 49.0              | 52.7               | 47 to 53 %         | yes      |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| ccorange | f0_mhz              | 125            | 235          | 148               | 163                | reported           | reported |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| senselag | lag_ns              | 17.7           | 19.0         | 25.3              | 13.9               | at most 20 ns      | no       |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| senselag | lag_ns (119 fF)     | 13.2           | 13.0         | 17.0              | 10.7               | at most 20 ns      | yes      |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| senselag | lag_small_ns        | 14.2           | 15.7         | 17.0              | 12.3               | reported           | reported |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| dff      | resolve_ns          | 0.45           | 0.47         | 0.74              | 0.35               | at most 1.0 ns     | yes      |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| dff      | clk_to_q_ns         | 0.26           | 0.24         | 0.41              | 0.17               | reported           | reported |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| unitres  | unit_r_kohm         | 2.41           | 2.15         | 2.78              | 1.99               | at most 2.9 kohm   | yes      |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| unitres  | gate_edge_ns        | 0.17           | 0.20         | 0.25              | 0.16               | at most 0.5 ns     | yes      |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| unitres  | pd_leak_ua          | 0.001          | 0.344        | 0.000             | 0.590              | at most 3.0 uA     | yes      |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| unitres  | cout_pf             | 224            | 177          | 177               | 224                | reported           | reported |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| vipair   | offset_pct          | 0.04           | 0.14         | 0.04              | 0.19               | at most 1.25 %     | yes      |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| vipair   | floor_ratio         | 0.704          | 0.706        | 0.704             | 0.705              | reported           | reported |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| vipair   | ceiling_ratio       | 1.235          | 1.201        | 1.205             | 1.218              | reported           | reported |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| vcopair  | offset_trimmed_mv   | 0.42           | 0.62         | 0.07              | 0.64               | at most 15 mV      | yes      |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| vcopair  | fmin_ratio_trimmed  | 0.714          | 0.727        | 0.736             | 0.681              | at least 0.55      | yes      |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| vcopair  | fmax_ratio_trimmed  | 1.217          | 1.167        | 1.171             | 1.234              | at most 1.45       | yes      |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| vcopair  | fhigh_ratio_trimmed | 1.196          | 1.167        | 1.171             | 1.220              | at least 1.05      | yes      |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| vcopair  | trim_inside         | 7              | 7            | 7                 | 7                  | at least 2         | yes      |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| vcopair  | untrimmed_error_pct | -0.13          | 0.11         | 0.02              | 0.15               | reported           | reported |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+

Every figure except the row marked 119 fF comes from ``make crossings`` on the schematics of
commit 0d4a487. The ccorange, senselag, dff and unitres runs were made by the target as it stood
at commit 510c601, whose circuits are the same. The pd_leak_ua row holds at the fast corner only in CI, and is given here
at every crossing. The vcopair rows are taken at the nominal sample with its own trim search, so
ring_mismatch, which is a sigma over samples, is not judged, and untrimmed_error_pct is the
systematic part alone.

Failure at slow_low_passives
----------------------------

senselag misses the 20 ns of the sense_lag row at slow_low_passives (25.3 ns), on the step from
1.25 back to 1.40 V. The divider's compensation is about 7 % short at the low MIM corner, and the
floor recovery of ``ddr_vi_pair`` is slower with low resistors, and the two together take the
step over the limit. The note "Divider compensation short at the low MIM corner" gives the runs.

A divider capacitor of 119 fF in place of 87 fF (commit 8491dcc) met the row at every crossing,
as the row marked 119 fF shows. Those figures come from ``signoff sim benches/crossings.toml
senselag --corner CROSSING``, the command that ``make crossings`` runs. With that capacitor the
ccorange and vcopair figures at the crossings moved by less than 0.01 in every ratio and 2 % in
KVCO. The change is not kept, because it raised the 5 mA ripple at ff from 7.0 to 17.6 mV, so
this crossing stays unmended.

Not run
-------

- The mismatch run of vcopair (20 samples) at the crossings. Each crossing ran the nominal sample
  alone.
- The extracted ``ddr_vi_pair``. The crossings use its schematic, while CI simulates its layout,
  on which ``senselag`` misses the sense_lag row at tt, ss and ff as well (see "Sense lag of the
  extracted V-I pair").
- The loop benches (regulate, loadstep, release, wake, psrr, pdcurrent, quiescent) and the model.
