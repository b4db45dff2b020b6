* Bias hold switch and storage capacitor
.subckt hold vdd vss vbp_gen vbp_held hold

* complement of hold
Xinvp hold_n hold vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xinvn hold_n hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* transmission gate
* The nfet carries the held level at every corner (0.45 to 0.8 V). The pfet is hvt to keep
* its leak onto the held node small, as it stands open with vdd on vbp_gen.
Xswn vbp_gen hold_n vbp_held vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xswp vbp_gen hold vbp_held vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* half-size dummies
Xdmn vbp_held hold vbp_held vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdmp vbp_held hold_n vbp_held vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold capacitor, 1 pF
* The held voltage is a pmos gate-source voltage, so the capacitor sits between vbp_held and
* vdd: a supply step then moves the tail's gate with its source and leaves the current alone.
Xchold vbp_held vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends hold
