# Design conventions of shortreach_pam4_rx

The interface contract between the leaf blocks, so that each can be designed on its own and the
lane still closes. The specification (its sections Environment, Corners and Architecture) and
the blocks page (its port table) hold; this page only fixes what they leave open.

## Files and netlists
- One leaf block a file, `circuits/NAME.sp`, holding `.subckt NAME` with the ports of the blocks
  page in that order; a bus `x[k:0]` is written `x0 … xk`, LSB first.
- Header comments: the block's name and function, its topology, its ports, and the reason for
  every size, citing the table and row it came from (for example
  `design/tables/gmid_nmos_slvt_tt.csv, row vgs=0.40 vds=0.35`).
- Transistors: ASAP7 BSIM-CMG through OSDI; instance names start with `N`; four terminals
  `d g s b` with NMOS bulk on `vss` and PMOS bulk on `vdd`; width by `nfin` only, the kit's
  gate length (21 nm) left at its default. Flavours: `nmos_slvt`/`pmos_slvt` (fast logic,
  headroom), `nmos_lvt`/`pmos_lvt`, `nmos_rvt`/`pmos_rvt` where leakage or a higher Vt helps.
- Passives are ideal and take the corner's spread: `R… a b {1.5k*rscale}`,
  `C… a b {80f*cscale}`.
- Wire load: one capacitor `Cw_NET NET vss {cwire}` on every internal net and every output port
  of the block (inputs get theirs from the block that drives them). `cwire`, `rscale`,
  `cscale` and `vdd` are the corner's global parameters; a subcircuit defines none of them.
- No net is named `eq`. No `.lib`, `.model`, `.temp` or `.option` in a circuit file.

## Levels and biasing
- Supply `vdd` (0.665 / 0.700 / 0.735 V at ss / tt / ff), ground `vss`.
- Digital controls (`b0…b4`, `d0…d7`, `d0…d5`, `s0 s1`, `cal`, `hold`, the CTLE's boost code
  `bst0 bst1`) are rail-to-rail, 1 = `vdd`.
- `bias` takes the bench's 20 uA into `ibias` and gives two gate voltages:
  - `nbias`: the gate of a diode-connected `nmos_lvt` carrying 5 uA per fin; a block mirrors it
    with `nmos_lvt`, nfin = I / 5 uA (a stack of two devices where the mirror needs output
    resistance, as the bias block does for its own reference).
  - `pbias`: no block uses a PMOS bias (the diode branch that made one was removed, 20 uA
    that nothing used); the port stays on the blocks page and `bias` ties it to `vdd` through
    a 100 kohm resistor, so it is defined and draws no current. A block that needs a PMOS bias
    restores the branch: the gate of a diode-connected `pmos_lvt` at 5 uA per fin.
- Clocks out of `clk_buf` and `div2` are rail-to-rail CMOS.

## Signal path
- `rx_term`: 50 ohm per side to an internal common-mode node held near 0.45 V (ideal resistor
  divider with a bypass capacitor), and 150 fF of pad and ESD per side. The pads are the CTLE's
  inputs (AC coupling is the bench's).
- `ctle`: input common mode from `rx_term`; output common mode 0.45–0.55 V at every corner;
  `cal` high opens the series gates between the pads and the pair and joins the pair's gates at
  the pads' own common mode: the input is nulled, so the output is the CTLE's own offset and the
  offset trim sees it (the blocks page asks for zero output; the deviation
  `deviation-ctle-cal-nulls-input` in `signoff/pending` says why).
- `slicer`: evaluates on the rising edge of `clk` (rail-to-rail, 4 GHz); `q` = 1 when
  (inp − inn) > threshold, where the threshold is set by (thp − thn) on the auxiliary pair;
  `q`/`qb` are rail-to-rail and hold the decision from clk rising + t_cq until the next
  decision. Works for an input common mode of 0.40–0.60 V.
- `thr_dac`: code 128 gives zero threshold; threshold ≈ 2 mV × (code − 128) referred to the
  slicer input, positive codes raising it.
- `demux12`: `ck2`/`ck2b` complementary 2 GHz. On each rising edge of `ck2b` the decision `d`
  is caught into an intermediate; on each rising edge of `ck2` `d` is caught as the later
  decision. After `ck2` rises, `q0` (the earlier decision, caught at `ck2b`) and `q1` (the later
  one, caught at `ck2`) change together and hold for one 2 GHz period.

## Clocking
- `ring_osc`: frequency rises with `vctl`; `vctl` useful range 0.15–0.55 V. Band code
  `b[4:0]` adds switched capacitance, so a larger code is slower. Outputs `ck0 ck90 ck180 ck270`
  are the ring's taps 90° apart at 4 GHz (need not be rail-to-rail).
- `clk_buf`: one per ring phase; rail-to-rail out. Loads: `ck0` and `ck180` drive three data
  slicers and one div2 input each; `ck90` and `ck270` one edge slicer each.
- `div2` (first): `ckp` = buffered ck0, `ckn` = buffered ck180; `i`/`ib` change after `ckp`
  rises, `q`/`qb` after `ckn` rises, at 2 GHz. `i` is also `clk_2g`. Second div2: `ckp`/`ckn` =
  first div2 `i`/`ib`, outputs I/Q at 1 GHz to `quad_mux`.
- `quad_mux`: quadrant `s1 s0` = 00 (I,Q), 01 (Q,Ib), 10 (Ib,Qb), 11 (Qb,I) to (`pa`,`pb`).
- `cp_dac` and `xor_cp`: the rotator code `phase[5:0]` = `d5…d0` weights two XOR currents;
  `ia` + `ib` is constant. The PRPLL locks the 1 GHz `pa` to `ref` with a phase that moves
  linearly, 64 codes per quadrant, one code ≈ 3.9 ps at 1 GHz ("A Reference-Less Clock and Data
  Recovery Circuit Using Phase-Rotating Phase-Locked Loop", section IV-A and its Fig. 7).
- `loop_filter`: passive RC on `vctl`; `hold` high forces `vctl` to its preset.

## Sizing tables
`design/` holds the sweep scripts; `design/tables/` their generated CSVs, one file a flavour and
corner (`gmid_nmos_slvt_tt.csv` …) and the delay tables (`delay_inv_*.csv`, `delay_latch_*.csv`),
each with a header line naming its generator.

## Runs while designing
Each designer works in its own folder under `build/dev/NAME/` and runs one ngspice a job
(`set num_threads=1`). `benches/spice_run.py` gives `dev_run(corner, folder, cells)` and
`simulate(run, name, body)`, which write the corner's header and the cells' netlist and fail
on any ngspice error. Seeds are fixed; limits are counts (symbols, codes, seeds), never seconds.

## Junction areas
The ASAP7 cards set `bulkmod = 1` and leave the junction parameters at the BSIM-CMG defaults,
but a device gets source/drain junction capacitance only from its instance areas and
perimeters. Every transistor line therefore carries `asej adej psej pdej`, all from one formula
of `nfin` alone:

    W     = nfin x 27 nm                       (fin pitch)
    L_sd  = 54 nm - 20 nm = 34 nm              (gate pitch - gate length)
    asej  = adej = W x L_sd    = nfin x 9.18e-16 m^2
    psej  = pdej = W + 2 L_sd  = nfin x 27 nm + 68 nm   (the gate edge excluded)

for example nfin=2: `asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07`.
Where each number comes from:
- 27 nm: `fpitch = 2.7e-008` in every card of `$PDK_ROOT/asap7/models/ngspice/7nm_*.pm`, and
  FIN.S.1 (exact fin pitch 27 nm) in `asap7/docs/asap7_drm.pdf` Table 3.3.1. The kit's cells
  draw ACTIVE one fin pitch a fin: INVx1_ASAP7_75t_R (ORFS `asap7sc7p5t_28_R_220121a.gds`) has
  ACTIVE 81 nm high over 3 fins.
- 54 nm and 20 nm: GATE.S.1 (exact gate pitch 54 nm) and GATE.W.1 (exact gate width 20 nm),
  DRM Table 3.4.1; in INVx2/INVx4/NAND2 the diffusion between two gates is 34 nm long (gates at
  x = 71-91 nm and 125-145 nm), holding the 24 nm SDT/LISD contact.
- The end of a diffusion run is shorter: ACTIVE extends 25 nm past the last gate
  (GATE.ACTIVE.EX.2 >= 25 nm; INVx1 ACTIVE x = 46-116 nm around its gate at 71-91 nm). The
  formula takes the 34 nm of a shared diffusion for every source and drain: one rule for all
  devices, on the side of more capacitance (at most 34/25 of the end's area and side walls).
- Perimeter: the W edge and the two L_sd edges of the rectangle; the gate edge is left out
  because the cards' `cjswgs` is 0 and the gate-edge coupling is `cgso/cgdo`.
- The cards give no `cjs`/`cjsws`/`mjs`/`pbs`, so BSIM-CMG's defaults hold; the side wall term
  dominates (the area term is below 1 aF a fin). The measured capacitance is below.
- The kit's extracted cell netlists (`asap7/netlist/*.sp`) give no junction areas, so they are
  no reference for these numbers.
- Measured (build/dev/h1/jcap/, `junction_cap.py` there: one device off, `.ac` at 1 GHz on the
  drain, with minus without the areas, nfin 1 and 16), the same for all six flavours and, since
  the defaults carry no temperature terms, at all three corners within 1 %:

  | drain-to-bulk reverse bias | a fin | a device (the 2 L_sd side walls) | nfin=1 in all |
  |---|---|---|---|
  | 0 V | 13.96 aF | 34.0 aF | 47.96 aF |
  | vdd/2 (0.33 / 0.35 / 0.37 V at ss / tt / ff) | 12.68 / 12.62 / 12.57 aF | 30.9 / 30.8 / 30.7 aF | 43.6 / 43.4 / 43.2 aF |
  | vdd (0.665 / 0.70 / 0.735 V) | 11.77 / 11.68 / 11.60 aF | 28.7 / 28.5 / 28.4 aF | 40.5 / 40.2 / 40.0 aF |

  So each source and each drain gets about 0.013 fF a fin plus 0.03 fF a device, as much again
  as the device's own drain capacitance without junctions (11.3 aF a fin at tt, 10.6 ss, 12.0
  ff). The fixed 0.03 fF a device makes many small devices dearer than one wide one.
