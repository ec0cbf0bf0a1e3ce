Controller misses the 4 ns period at the slow corner
====================================================

The first run of the ``flow`` bench placed and routed the present controller cleanly, with no
routing DRC, antenna, slew, capacitance or fanout violation, and met hold at both corners. Setup
at ``ss_n40C_1v60`` missed by about 8 ns (figures in the table, from ``signoff sim
signoff/demi_droop.toml flow --corner tt`` on commit f791762, routed design).

=========================  ======================
Figure                     Value
=========================  ======================
setup slack, slow corner   -8.103 ns
setup slack, fast corner   +0.683 ns
hold slack, slow corner    +0.213 ns
hold slack, fast corner    +0.173 ns
violations                 0
=========================  ======================

The worst setup slack into each register group of the routed design at the slow corner shows
that the miss is not one path. It was read with ``find_timing_paths`` in an OpenROAD session on
the bench's ``6_final.odb`` and ``6_final.spef``.

==================================  ========================  ==============
Registers                           Logic ahead               Slack (ns)
==================================  ========================  ==============
``seg``, ``bin``, ``fraction``      select, two adds, decode  -8.10 to -7.96
``step_ahead_single``, ``_double``  7 by 10 product           -7.91, -6.63
``fresh_ahead_*``, ``decay_ahead``  lookup, p scaled by code  -4.57 to -4.44
``residue``, ``dither``             sigma-delta add           -3.41, -3.36
``proportional``                    decay compare, select     -3.38
``gain_ahead_single``, ``_double``  gain lookup               -1.59, -1.37
``timeout``, ``gap``                gap counter               -1.20, -0.86
``soft_start``, ``rising``          change decode             +0.19, +0.70
==================================  ========================  ==============

Three causes stand behind these figures:

- The registered 7 by 10 step products (``step_ahead_*``) and the scaled p terms
  (``fresh_ahead_*``, ``decay_ahead``) are each one cycle of table lookup and multiply. A
  multiplier of that size is several full-adder levels, and a sky130_fd_sc_hd ``maj3`` takes
  about 1 ns at ``ss_n40C_1v60``.
- The enable path (``seg``, ``bin``, ``fraction``) still holds the step select, a 15-bit
  saturating add, the add of p and the thermometer decode in series.
- Even short paths miss. The sigma-delta's 9-bit add (``residue``) came out of ABC as a ripple
  of ``maj3`` cells, and the gap counter and its timeout sit behind buffer chains on the gap's
  table fanout. A lone registered 8-bit add through the same synthesis steps has +0.73 ns of
  slack at ``ss_n40C_1v60``, so roughly one such adder fits a cycle.

Three flow settings were tried on synthesis alone (OpenSTA on ``1_2_yosys.v`` at
``ss_n40C_1v60``, no wires, against -7.67 ns before): ``ABC_CLOCK_PERIOD_IN_PS`` of 1000 left
the netlist unchanged, and mapping against the slow Liberty instead of the platform's typical one
gave -7.28 ns. Neither of these was kept. Keeping the stacked OR, NOR and majority gates out of the mapping
(``or3``, ``or4``, ``nor3``, ``nor4``, ``maj3``, ``a2111o``, ``o2111a``, ``a211o``, ``o211a``
and their variants) gave -6.87 ns, and the sigma-delta's add rose from -3.20 to -1.06 ns. At
``ss_n40C_1v60`` an ``or4_1`` alone takes 1.2 to 1.6 ns and a ``maj3_1`` about 1 ns, so
``flow/config.mk`` now lists them in ``DONT_USE_CELLS``. The routed figures with that setting
are given below.

The same bench command on commit c4e44a1 gave -7.645 ns of setup slack at the slow corner and
+0.742 ns at the fast one, with hold at +0.252 and +0.192 ns and no violation. Into the
register groups of the table above it gave -7.65 to -7.34 ns (enables), -6.30 and -6.05 ns
(step products), -3.99 to -3.30 ns (p terms), -0.87 and -0.74 ns (sigma-delta), -3.08 ns
(``proportional``), -1.58 and -1.12 ns (gain lookup) and -0.18 and -0.10 ns (gap counter).

A trial of the narrow recurrence alone shows how little room one cycle leaves. A module of four
candidate sums (a 4-bit binary add with the fraction's pending carry, the segment count and its
thermometer formed for both values of the nibble's carry, saturation at 0 and 127, the
fraction's carry registered) selected by ``a`` and ``b`` through the change decode, with the
same constraints, was synthesised as above and sized by OpenROAD's ``repair_design`` and
``repair_timing`` with no placement. It reached -1.72 ns at ``ss_n40C_1v60`` with every cell
allowed and -0.80 ns with the slow gates kept out. The remaining path runs from a magnitude
register through the nibble's carry, the select and the thermometer mux, so the recurrence needs
its nibble carry formed from registered generate and propagate terms, or the select moved
ahead of the add, before the whole controller can close.

A second trial of the recurrence went as far as the architecture allows in one cycle. Its
registers are plain ``dfxtp`` flip-flops with no reset (the outputs alone need pd), its four
candidate sums are indexed by the position that ``a`` and ``b`` give, so no change decode stands
ahead of the select, each candidate holds a 4-bit add of the nibble, its registered magnitude and
the fraction's pending carry, the thermometer moved by -1 to +2 segments for both values of the
nibble's carry, and the over and under flags, and an out-of-range sum is clamped at the next edge
from those registered flags. It was synthesised by the flow's ``synth`` step and sized by
``repair_design`` and ``repair_timing`` with no placement, under the same SDC, in a scratch folder
outside the repository on 2026-12-23. It reached -0.79 ns at ``ss_n40C_1v60`` (+2.59 ns at
``ff_n40C_1v95``), and -1.18 ns with the clamp moved out of the register's input, where ABC chose
a ``mux4`` for the select. The worst path of the first form runs 0.66 ns clock to output, 1.43 ns
through the nibble's carry (three cells), 0.83 ns through the ``mux2`` that moves the thermometer
by that carry, 1.14 ns through the position select and 0.36 ns through the clamp, against 3.63 ns
required. In the same library a ``dfxtp_1`` takes 0.68 ns from clock to output and 0.37 ns of
setup, and a ``mux2_1`` 0.79 ns, so the flip-flops alone take a quarter of the 4 ns period and the
logic between them has room for five or six cells. Placement and routing cost about 0.9 ns more
than this sizing on the whole controller (-6.74 ns sized alone against -7.65 ns routed, same
RTL).

So even the least that the architecture's one-cycle recurrence holds (a narrow add, the segment
move by its carry, the select by ``a`` and ``b``) misses the slow corner before placement, and the
products and p terms would each need about four pipeline stages of the same depth ahead of it,
with the code of four or five edges earlier and constant products for the gaps that a recent
change leaves. This is the third recorded attempt at flow_setup_slack, after the flow settings
and the first trial, and the row stays pending. The routed controller gave -7.645 ns; with the
clock gate at rest added since, it gave -8.714 ns with the RTL of commit 8638273 and -8.154 ns in
``.ci/run`` on a clean clone of commit 154c3ec (note "Controller clock power at rest").

The fix is in the RTL. Every register-to-register path must hold at most about one narrow add
or one table lookup: the step and p magnitudes summed and registered a cycle ahead of the
change, the products formed over more than one cycle from the code of an earlier edge, A and B
driving only the select among the candidate sums, a 4-bit binary add in the accumulator's
recurrence whose carry moves the segment count, with the fraction's carry taken a cycle late,
and the sigma-delta and gap counter built as parallel-prefix logic. The period, the derate and
the input delays stay as they are.

The controller as a shift register, first synthesis
---------------------------------------------------

A controller built to the plan's Controller table was written and synthesised once, on the design
of commit 61c2ef4. It holds the code as 7 segment and 15 fine thermometer flip-flops without set
or clear, moves it by 1, 2, 4 or 8 units in one edge as a shift chosen a cycle ahead for each
value of ``a`` and ``b``, and keeps no binary add in that recurrence. The step and the kick are
estimated on the lead bits of the code and the gain and rounded to a power of two, what a move
leaves goes to a small register of owed units or to the fraction, and the kick is taken back in
halves as the gap grows. It was kept on the branch ``ctrl-shift-wip`` and not merged, since it
has no bench of its own yet and was not run in the loop.

It was synthesised by the flow's ``synth`` step with ``mux4``, ``a222oi``, ``a221o(i)``,
``edfxtp`` and the cells with three PMOS in series added to ``DONT_USE_CELLS``, and sized by
``repair_design`` and ``repair_timing`` with no placement at ``ss_n40C_1v60`` under the flow's
SDC, in a scratch folder outside the repository. It had 4075 cells and missed by 3.80 ns:

==============================  ==========================================  ==============
Registers                       Logic ahead                                 Slack (ns)
==============================  ==========================================  ==============
code flip-flops                 select by ``a`` and ``b``, shift, wrap      -1.77
next edge's commands            context, move choice, select                -2.48
owed units                      two adds with saturation, then the select   -3.80
fraction                        8-bit add and subtract                      -2.47
sigma-delta                     8-bit add                                   -1.36
step and kick look-ups          gap count, table                            -1.94 to -2.11
==============================  ==========================================  ==============

Two causes stand out. Yosys maps every add of this flow, even the sigma-delta's 8 bits, as a
ripple carry of ``a21oi`` and ``nor2`` cells at about 0.6 ns a bit at ``ss_n40C_1v60``, and ABC
does not restructure it; the flow's wrapped prefix adders need a hierarchical OpenROAD run. And
the owed units take a decrement for a delivery and an increment for a remainder in series, with
a saturation after each, ahead of their select (7.4 ns from the command flip-flops). The next form
writes the adds as parallel-prefix logic in the RTL, gives the owed units one add of a
precomputed signed term, and forms the move choice one more cycle ahead, so that only a select
follows the inputs. This is the first attempt at flow_setup_slack on the new structure.

The second attempt did those things: adds as Kogge-Stone prefixes in the RTL, one registered
term a cycle for the owed units, the beat state (gap, timeout, direction, soft start) formed a
cycle ahead for each value of ``a`` and ``b``, the moves of a valid change formed two cycles ahead
for gaps of 1, 2, 3 and longer, the next code of each value of ``a`` and ``b`` formed from the
flip-flops so that the inputs pick one of four, and flip-flops without reset wherever the wake
sequence clears them. Sized before placement it reached -0.58 ns at ``ss_n40C_1v60``, and the
stock flow on the same netlist gave -1.35 ns after clock tree synthesis and -1.58 ns after global
routing, so placement and wiring cost about 1 ns. Three later forms of the command logic moved the
worst path between groups (the moves of a change, the commands of the next edge, the beat state,
the carry count) at -0.6 to -0.9 ns before placement. Each edge's decision holds about twelve
levels of logic, which the two cycles of look-ahead split into two halves of six, and at
``ss_n40C_1v60`` a cycle after placement has room for about five. The trials are kept on the
branch ``ctrl-shift-wip``; the RTL of the product is unchanged by them.

Two flow facts came out of these trials. The flow gives ABC no clock period for this design,
since its SDC sets the period through a variable that the flow's parse of the SDC does not read,
so ABC maps for delay without a target, and ``ABC_CLOCK_PERIOD_IN_PS`` of 2500 left the netlist
unchanged. ABC's area script (``ABC_AREA = 1``) gave -0.14 ns sized before placement on the last
form against -0.92 ns with the speed script, but -2.1 ns after placement, before the repair
after clock tree synthesis. A form that closes after routing needs about +1 ns sized before
placement, so the next one forms the decision over three cycles, or narrows it.
