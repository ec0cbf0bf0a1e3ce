Step law too deep for one cycle
===============================

The first RTL looked up the gain, multiplied it by the code and added the product to the
accumulator in the cycle that ends at the enable registers. Yosys gave a generic depth of
51 gates from ``a`` to ``seg``. A rough timing run of that RTL (Yosys ``synth`` and ABC at
``-D 4000`` on ``sky130_fd_sc_hd__ss_100C_1v60``, then OpenROAD ``repair_design`` and
``repair_timing`` with no placement, 4 ns clock) showed a worst slack of -11.2 ns.

The step is now prepared ahead of the change. The gain is looked up two edges early and the
product formed one edge early, each assuming no change in between. Where a change did come
in between, the gap is 1 or 2, and the gain for those gaps is a constant of the quarter
width, so a constant product covers them. The law is unchanged (the testbench passes at
several ``G_MAX`` and ``P_KNEE`` settings), and the enable path holds only the step select,
the saturating add and the thermometer decode. The same rough run then gave -5.4 ns, set
by the registered 7 by 10 multiplier, and -4.0 ns for the add path alone.

Those figures come from a flow with no adder architecture choice and no placement, so they
are only a guide. The stock flow chooses adder structures and sizes cells after placement,
so its figures will differ, but the add path at the slow corner remains the risk for the
4 ns period.

The proportional term adds one saturating add or subtract of p in series after the step select,
ahead of the thermometer decode. The magnitude of p comes from constant tables indexed by the gap
register and from the p register, so its lookup and its decay compare run beside the decode of
``a`` and ``b``, and only the select by change and move joins the late path. The sigma-delta reads
a registered copy of the applied fraction, so it adds nothing to that path. With the default
``KP`` of 1024, Yosys ``synth`` gave 2112 cells against 1570 before (1592 at ``KP`` 0), and the
longest path after ``abc`` to simple gates (``ltp``) grew from 40 to 67 gates, from ``gap`` to
the enable registers.

If that path misses the 4 ns period in the stock flow, fold p into the step candidates. A valid
step and its p have the same sign, so the applied candidates can be formed as the accumulator plus
or minus (step + p) beside the accumulator candidates, and the held state needs only an add from
registers. The late path then holds one saturating add again, at the cost of six more adders.
