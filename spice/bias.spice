* Beta-multiplier constant-gm bias generator with start-up and power-down
.subckt bias vdd vss bias_pd vbp_gen

* power-down delay chain
* The clamps see bias_pd two and three inverters late, so that the hold switch, driven
* straight from pd, is open before vbp_gen moves.
Xinv1p pd_n bias_pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv1n pd_n bias_pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv2p pd_d pd_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv2n pd_d pd_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv3p pd_b pd_d vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinv3n pd_b pd_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* nmos pair, 1x and 4x
* 10/1 in moderate inversion, 5 uA per branch at tt with the resistor below
* The fingers are written out one by one, as drawn. ngspice picks the model bin of an nf device
* by its total width, which moved the branch current by up to 0.9% at the process corners.
Xm1a vn vn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xm1b vn vn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* four units of Xm1
Xm2a vbp_gen vn ns vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xm2b vbp_gen vn ns vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xm2c vbp_gen vn ns vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xm2d vbp_gen vn ns vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xm2e vbp_gen vn ns vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xm2f vbp_gen vn ns vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xm2g vbp_gen vn ns vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xm2h vbp_gen vn ns vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* The kit's generator draws res_high_po only at its preferred widths, so this is the 0.69 um
* strip in place of w=1 l=31, its length set for the same 5.05 uA a branch at tt.
Xr1 ns vss vss sky130_fd_pr__res_high_po_0p69 l=21.07

* pmos mirror, the unit of the preamp tail
Xm3 vn vbp_gen vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm4 vbp_gen vbp_gen vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* st stays high while Xm1 carries less than about 1 uA, which is while vbp_gen is near vdd.
* Xsu_inj then pulls vbp_gen down, through Xsu_en, which is off in power-down.
* 0.5 uA weak pull-up, the only standing current of the start-up
* Two L = 10 devices in series, because the kit's L = 20 bin fails its parameter check at ss.
Xsu_pull1 st_pull vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsu_pull2 st vss st_pull vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.4 of Xm1, four times the pull-up at the operating point, two fingers on one drain
Xsu_sense1 st vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xsu_sense2 st vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.29 as=0.58 pd=2.29 ps=4.58
* slews the 1 pF hold capacitor in tens of ns
Xsu_inj vbp_gen st su vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsu_en su pd_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
Xpd_vn vn pd_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* hvt, as it stands off with about 1 V across it while the generator runs
Xpd_gen vbp_gen pd_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends bias
