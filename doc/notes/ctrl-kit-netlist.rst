Controller netlist for the power-down bench
===========================================

The ``pdcurrent`` bench includes the controller as sky130_fd_sc_hd cells with reset asserted.
``make ctrl-cells`` synthesises ``rtl/ddr_ctrl.sv`` with the flow's own configuration
(``flow/config.mk``, stage ``synth`` only, in ``build/ctrl/synth``), so the bench sees the same
cells as the routed controller before the flow's buffering and sizing. Yosys's ``write_spice``
then writes ``build/ctrl/ddr_ctrl_kit.spice`` from the flow's ``1_2_yosys.v``.

``write_spice`` alone cannot serve, for two reasons seen in the first run (``yosys -c
scripts/ctrl_kit_spice.tcl`` on commit 7416d80's netlist):

- It lists a cell's pins in the order its module declares them. Liberty gives neither the order
  of the kit's subcircuits (``CLK D RESET_B VGND VNB VPB VPWR Q`` for ``dfrtp_1``) nor the
  supply pins, which the synthesised netlist leaves out as well.
- It writes the top module as bare instances with no ``.subckt`` line.

``scripts/ctrl_kit_spice.tcl`` therefore declares every kit cell as a black box with the pins of
its own ``.subckt`` line, read from the kit's SPICE library, ties ``VPWR`` and ``VPB`` of every
instance to ``vin`` and ``VGND`` and ``VNB`` to ``vss``, drops the top mark and renames the
module ``ddr_ctrl_kit``. ``write_spice`` does the rest. The converter that wrote the netlist
before, with its tests, is gone. ``spice/ddr_ctrl_cells.spice`` maps the subcircuit's pins, bus
bits from the most significant down, to the bench's node names.

With the present RTL and the slow gates kept out of the mapping, the netlist holds 2435 cells,
and ``signoff sim signoff/demi_droop.toml pdcurrent --corner ff`` on commit c4e44a1 gave 1.41 uA of
power-down current against 10 uA (1.37 uA with the converter's netlist), with the blocks from
their schematics as that command runs them.
