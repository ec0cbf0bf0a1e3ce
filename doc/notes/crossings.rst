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
the table below. ``ddr_vi_pair`` and ``ddr_vco_pair`` are simulated from their extracted layouts,
as in CI, and the other cells from their schematics, with nominal devices (no mismatch sample).

Results
-------

+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| Bench    | Figure              | slow_cold_high | fast_hot_low | slow_low_passives | fast_high_passives | Limit              | Met      |
+==========+=====================+================+==============+===================+====================+====================+==========+
| ccorange | kvco_mhz_per_v      | 308            | 311          | 290               | 313                | at least 250 MHz/V | yes      |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| ccorange | fmin_ratio          | 0.721          | 0.740        | 0.744             | 0.689              | at least 0.55      | yes      |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| ccorange | fmax_ratio          | 1.218          | 1.160        | 1.169             | 1.227              | at most 1.45       | yes      |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| ccorange | tap0_duty_pct       | 49.7           | 49.8         | 49.4              | 49.2               | 47 to 53 %         | yes      |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| ccorange | tap2_duty_pct       | 49.9           | 51.3         | 48.9              | 52.1               | 47 to 53 %         | yes      |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| ccorange | f0_mhz              | 106            | 172          | 105               | 142                | reported           | reported |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| senselag | lag_ns              | 51.3           | 70.9         | 55.5              | 41.4               | at most 20 ns      | no       |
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
| vipair   | offset_pct          | 0.04           | 0.13         | 0.04              | 0.19               | at most 1.25 %     | yes      |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| vipair   | floor_ratio         | 0.704          | 0.706        | 0.704             | 0.705              | reported           | reported |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| vipair   | ceiling_ratio       | 1.236          | 1.201        | 1.205             | 1.218              | reported           | reported |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| vcopair  | offset_trimmed_mv   | 1.48           | 0.56         | 1.70              | 0.62               | at most 15 mV      | yes      |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| vcopair  | fmin_ratio_trimmed  | 0.722          | 0.727        | 0.744             | 0.686              | at least 0.55      | yes      |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| vcopair  | fmax_ratio_trimmed  | 1.223          | 1.146        | 1.173             | 1.236              | at most 1.45       | yes      |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| vcopair  | fhigh_ratio_trimmed | 1.194          | 1.145        | 1.172             | 1.222              | at least 1.05      | yes      |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| vcopair  | trim_inside         | 7              | 6            | 7                 | 7                  | at least 2         | yes      |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+
| vcopair  | untrimmed_error_pct | 0.42           | 0.20         | 0.45              | 0.15               | reported           | reported |
+----------+---------------------+----------------+--------------+-------------------+--------------------+--------------------+----------+

Every figure comes from ``make crossings`` on commit 7416d80, with the extracted layouts of
``ddr_vi_pair`` and ``ddr_vco_pair``. The pd_leak_ua row holds at the fast corner only in CI,
and is given here at every crossing. The vcopair rows are taken at the nominal sample with its own
trim search, so ring_mismatch, which is a sigma over samples, is not judged, and
untrimmed_error_pct is the systematic part alone.

Failure of the sense lag
------------------------

senselag misses the 20 ns of the sense_lag row at every crossing (41 to 71 ns), as it misses at
tt, ss and ff in CI (40 to 59 ns). The wiring of the drawn blocks loads floor_out and the ring
bias nets, and the notes "Sense lag of the extracted V-I pair" and "Sense lag of the extracted core" give the
runs and the attempts. The worst crossing is fast_hot_low (70.9 ns), where the rings run fastest
(172 MHz) and the low supply leaves the converter mirrors the least headroom. The row stays open
in ``signoff/pending`` under sense_lag, and no crossing adds a failure that CI does not see.

Before the layouts were drawn, the same target on the schematics of commit 0d4a487 met every row
but senselag at slow_low_passives (25.3 ns), where the divider's compensation is about 7 % short
at the low MIM corner (note "Divider compensation short at the low MIM corner").

Every other row holds at every crossing. KVCO stays at 290 MHz/V or more, since the crossings do
not pair slow transistors with 85 C, which is where CI's kvco row misses (230 MHz/V at ss).

The loop at 1.98 V and -40 C
----------------------------

The crossing of the highest supply with the coldest die at each process corner is where one
switch unit carries the most current and the sense gain is highest. The loop oscillated there at
5 mA (note "Oscillation at 5 mA at 1.98 V and -40 C") and could cycle at 1 mA at ss (note
"Cycle at 1 mA at 1.98 V and -40 C"). Its rows run in CI at tt, ss and ff with
``at = {vdd = 1.98, temp = -40}``: ``regulate`` for ``vout_mean_5ma_cold_high`` and
``ripple_5ma_cold_high``, ``release`` for ``release_settle_cold_high`` and
``release_overshoot_cold_high``, and ``rest`` for ``rest_1ma_low_cold_high`` and
``rest_1ma_high_cold_high``. The load step and the wake ran at the same conditions outside CI,
with ``signoff sim signoff/demi_droop.toml BENCH --corner X --at vdd=1.98 --at temp=-40``
(extracted layout of ddr_vi_pair and ddr_vco_pair), on commit 79512ff and again with a down kick
bound to half of the code, the controller logic of commit ab8ddc7:

=================== ========================== ========================== ===============
Conditions          Load step droop, commit    Load step droop with the   Wake at 2 mA, 79512ff
                    79512ff (settling to 2 %)  bound (settling to 2 %)    and with the bound
=================== ========================== ========================== ===============
tt, 1.98 V, -40 C   251 mV (0.80 us)           265 mV (0.68 us)           0.24 and 0.25 us
ss, 1.98 V, -40 C   472 mV (1.67 us)           223 mV (2.83 us)           0.52 and 0.24 us
ff, 1.98 V, -40 C   226 mV (0.66 us)           238 mV (2.12 us)           0.21 and 0.20 us
Limit               200 mV (droop row), 4 us   200 mV, 4 us               5 us
=================== ========================== ========================== ===============

The load step misses the droop row here as it does at tt, ss and ff, where the row stands open.
On commit 79512ff the loop rang at 8 mA after the step at ss and reached 0.90 V 1.46 us after it;
with the bound it did not. With the bound the second rest phase was not held as asked at ss, so
its figure there is one more draw of the rest phase.

Not run
-------

- The mismatch run of vcopair (20 samples) at the crossings. Each crossing ran the nominal sample
  alone.
- The loop benches at fast_hot_low, slow_low_passives and fast_high_passives. At 1.98 V and
  -40 C, which at ss is slow_cold_high, only regulate, release and rest (in CI), loadstep and
  wake ran. lightload, psrr, pdcurrent, quiescent and the model ran at no crossing.
