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
Xm1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* four units of Xm1
Xm2 vbp_gen vn ns vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* about 10.5 kOhm at tt
Xr1 ns vss vss sky130_fd_pr__res_high_po w=1 l=31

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
* 0.4 of Xm1, four times the pull-up at the operating point
Xsu_sense st vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* slews the 1 pF hold capacitor in tens of ns
Xsu_inj vbp_gen st su vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsu_en su pd_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
Xpd_vn vn pd_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* hvt, as it stands off with about 1 V across it while the generator runs
Xpd_gen vbp_gen pd_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
Cw_vn vn vss 3f
Cw_ns ns vss 2f
Cw_st st vss 1f
Cw_gen vbp_gen vss 3f
Cw_pd_n pd_n vss 1f
Cw_pd_d pd_d vss 1f
Cw_pd_b pd_b vss 1f
.ends bias
