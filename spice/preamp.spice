* Preamplifier: PMOS-input pair, diode and cross-coupled NMOS loads, bleed sinks, follower outputs
.subckt preamp vdd vss inp inn vbp amp_pd eq outp outn

* tail
XMt1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit, 6 x 5 uA with the bleed's unit and the followers' halves making 40 uA
XMt2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt6 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down switch below the tail
XMpd common amp_pd tail vdd sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9 ; wide for a small drop at ss

* input pair, four 10/1 fingers a side (40 um2 for 2.5 mV sigma)
XMinp1 load_n inp common vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMinp2 load_n inp common vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMinp3 load_n inp common vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMinp4 load_n inp common vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMinn1 load_p inn common vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMinn2 load_p inn common vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMinn3 load_p inn common vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMinn4 load_p inn common vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* diode loads, two 3.5/1 fingers a side
* The loads are low-threshold so the pair stays saturated at 0.2 V at fs and 85 C, where the
* pair's threshold is lowest. The followers below lift the output back up for the StrongARM.
XMdp1 load_p load_p vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMdp2 load_p load_p vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMdn1 load_n load_n vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMdn2 load_n load_n vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* cross-coupled pair, two 2.5/1 fingers a side (0.71 of the diode gm at equal Vgs)
XMxp1 load_p load_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMxp2 load_p load_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMxn1 load_n load_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMxn2 load_n load_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* bleed sinks, 10 uA from each load
* Two thirds of each side's current bypasses the loads, which lowers their Vgs and their gm.
XMbr bleed_ref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one bias unit, 5 uA
XMbs bleed_gate amp_pd bleed_ref vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbd bleed_gate bleed_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong inversion for sink matching, small for settling
XMbp load_p bleed_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the reference
XMbn load_n bleed_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source followers to the StrongARM, half a bias unit each
* Each follower sits in its own n-well tied to its source, which keeps its gain near one.
XMsp shift_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsn shift_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwp outp amp_pd shift_p vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwn outn amp_pd shift_n vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfp vss load_p outp outp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfn vss load_n outn outn sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* equaliser across the inner nodes, closed from the StrongARM's decision until its release delay
* has run out, about 10 ns after the precharge
* The width is set by the difference it holds against the tail's whole steering (15 uA) while a
* large input is still applied: 33 to 62 mV at 0.7 um against 59 to 80 mV at 0.42 um. Opened at
* the precharge on the drawn preamp, 0.42 um left a 1 mV input after 400 mV of the other sign at
* 93% of its settled swing at the edge (ss, -40 C) and 0.7 um at 97%; 1 um gained little more.
* The time constant with the load nodes stays under 0.3 ns.
* No dummy half: the channel charge (under 1 fC) lands alike on both nodes. Under mismatch (six
* samples at tt and at ss, -40 C, drawn core) a large input leaves under 25 uV at the input on the
* next decision.
XMeq load_p eq load_n vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; 2 to 4 kOhm, holds 33 to 62 mV at 400 mV
.ends preamp
