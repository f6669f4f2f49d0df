# integ: gm-C integrator

One `gm` driving 16 unit `cap_cmim` (30u x 30u, 21.7 pF) to `vss`: f_u = G/(2 pi C).
Pins `vdd vss vin vcm out iref`. `vcm` is V- of the cell and must be a low-impedance
common-mode reference (it carries the class-AB current I3 - I4).

- Sizing: `flow/hand.tcl` picks I0 = 5 uA from the 200 uA filter budget and the cap count
  from G_hand (docs/hand_sizing.md).
- Benches: `bench/integ_ac.sp` (f_u, phase at f_u, gain at 100 Hz, supply current; a
  1 GH bench inductor holds the output DC), `bench/integ_mc.sp` (mismatch Monte Carlo).
- Layout: `integ_layout.tcl` (Magic), sign-off and planted faults through `flow/layout.tcl`
  and `flow/fault.tcl`; extraction and re-simulation as block `integ_pex`.
- `integ_ref.spice`: the hand-written netlist the layout was started from; the signed-off
  netlist is the one xschem makes (`run/netlist/integ_lvs.spice`).
- Sign-off of the layout: KLayout DRC with antenna rules (`flow/drc.tcl`), KLayout LVS
  (`flow/lvs.tcl`), the guard-ring check (`flow/ringcheck.py`), the metal-only supply and
  finger check (`flow/conncheck.py`: every tap and every source the schematic ties to a rail
  reaches its pin through metal, every device has the schematic's gate count and width per
  finger), the extraction's pin order (`flow/pinorder.tcl`) and netgen LVS of the
  re-simulated netlist (`flow/lvs_netgen.tcl`). Planted faults: `tests/cases/faults.tsv`.
