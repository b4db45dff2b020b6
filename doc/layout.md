# Layout

Every analog leaf is drawn by a short Magic script in `layout/`, which places the kit's device
generators (or, for the clock gate, the kit's standard cells) and wires them on metal; `make` writes their `.mag` and `.gds` to
`build/layout`, and nothing drawn is committed. The preamp's input pair is common-centroid, its
four 10/1 fingers a side in two rows (ABBA over BAAB) with a dummy at each end, in its own n-well
with a vdd ring and a substrate ring around it. Its diode loads and cross-coupled pair form a
cross-quad, the bleed sinks sit beside their reference diode, and the six tail units, the bleed
reference and the followers' half units share one row between dummies. The two source followers are
mirror images beside the pair, each in its own n-well tied to its output. The StrongARM is
mirror-symmetric about its vertical axis with its input fingers in one row (dummy ABBA dummy), and
the SR latch is mirror-symmetric, set and reset sides alike. The equaliser's drive sits at the
StrongARM's far end, away from outp and outn: the NAND of the outputs on the axis, then one row of
inverters over the long release nfet and its MOS capacitor. The ready gate's nfet and pfet stand
past the end of that row, where the nfet meets the long nfet's source, and ready enters on metal2
at the far edge.

The bias generator's 1:4 NMOS pair is ten 5/1 fingers in one row, B B A B B B B A B B between
dummies, each finger on its own diffusion because the two devices' sources differ (vss and the
resistor). Its PMOS mirror is two units drawn exactly as the preamp's tail units (4/1, one finger,
the same orientation) between dummies, so the tail mirrors the generator's branch current. The
resistor is one straight res_high_po_0p69 strip of 21.07 um with a dummy strip on each side, and
the start-up and power-down devices sit beside the mirror, away from the pair. The hold block is
a 22.2 um square of cap_mim_m3_1, its top plate (metal4) on vbp_held and its bottom plate (metal3)
on vdd, with the transmission gate, its half-size dummies and the hold inverter in a band below.
vbp_held leaves the top plate on metal4, away from hold and hold_n. The clock gate is one row of kit
cells between taps, with and2_4, dlclkp_1 and clkbuf_4 side by side so that the clock path is as
short as the row allows. Areas and extracted wiring are in the layout table of the
[sign-off runs](records/signoff_runs.md) record.

| Preamp | StrongARM | SR latch |
|---|---|---|
| ![preamp](layout/preamp.png) | ![strongarm](layout/strongarm.png) | ![srlatch](layout/srlatch.png) |

| Bias generator | Hold switch and capacitor | Clock gate |
|---|---|---|
| ![bias](layout/bias.png) | ![hold](layout/hold.png) | ![clockgate](layout/clockgate.png) |

## Top cell

`layout/comparator.tcl` places the six leaves and the sequencer's routed block from the flow, joins
them by straight straps and writes the top cell and its LEF. The preamp, StrongARM and SR latch
share one vertical axis on the right, the StrongARM upside down so that its inputs face the preamp's
outputs and the SR latch mirrored so that arm_p and arm_n reach it without crossing. ready runs on
from the SR latch along the lower edge and up the right side on metal3 to the StrongARM's far
end, 10 um clear of the axis. clk_latch and
eq enter the StrongARM with stubs of equal length on each side of the axis, so both halves see the
same coupling (eq to amp_p and amp_n 0.273 and 0.280 fF, clk_latch to arm_p and arm_n 0.925 and
0.928 fF, from the top cell's extraction of `make wire-loads` on 015d1d2). The hold block sits
beside the preamp's bias pin with the bias generator below it, and vbp_held runs about 16 um on
metal3 under the vdd band and a 3 um metal4 riser, and the same extraction finds no coupling from it
to any clock net and at most 0.4 fF to a control net (amp_pd). The clock gate sits above the
sequencer with its pins facing it. The sequencer's die is 32.2 um by 32.6 um, routed on metal1 to
metal3, with its pins on the edge toward the clock gate (`flow/io.tcl`) and one metal4 strap of each
supply (`flow/pdn.tcl`); Magic reads its GDS read-only over the kit cells' own views.

Two closed 2 um metal4 bands, vss outside and vdd inside, carry the supplies; from a pin to any block
there is at most about 2.5 Ohm of band at the high resistance corner (from metal4's sheet
resistance, not extracted), under 0.2 mV at the macro's
70 uA. The wire loads between blocks that the top cell draws are compared with the core's estimates
in the [wire loads](records/wire_loads.md) record.

| Top cell |
|---|
| ![comparator](layout/comparator.png) |
