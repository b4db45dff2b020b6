* Blocked NAND SR latch and output driver behind the StrongARM
.subckt srlatch vdd vss outp outn pd ready out

* input inverters
* Every PMOS is hvt, because in power-down half of them hold vdd across them.
XMsn set outn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMsp1 set outn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15 nf=1 ad=0.1885 as=0.377 pd=1.59 ps=3.18
XMsp2 set outn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15 nf=1 ad=0.1885 as=0.377 pd=1.59 ps=3.18
XMrn reset outp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMrp1 reset outp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15 nf=1 ad=0.1885 as=0.377 pd=1.59 ps=3.18
XMrp2 reset outp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15 nf=1 ad=0.1885 as=0.377 pd=1.59 ps=3.18
XMen pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMep pd_b pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* blocking gates, NAND3 of the input, ready and not pd
XMsb1 set_b set s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
XMsb2 s1 ready s2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XMsb3 s2 pd_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMsb4 set_b set vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMsb5 set_b ready vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMsb6 set_b pd_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMrb1 reset_b reset r1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
XMrb2 r1 ready r2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XMrb3 r2 pd_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMrb4 reset_b reset vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMrb5 reset_b ready vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMrb6 reset_b pd_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.145 as=0.29 pd=1.29 ps=2.58

* NAND latch
* It has no reset, so out keeps its last decision through power-down. A DC operating point can
* leave it metastable (both sides near 0.85 V); a bench that needs a state must set one.
XMq1 q set_b q1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XMq2 q1 q_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMq3 q set_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.3625 pd=5.58 ps=2.79
XMq4 q q_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.3625 pd=5.58 ps=2.79
XMqb1 q_b reset_b qb1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XMqb2 qb1 q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMqb3 q_b reset_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.3625 pd=5.58 ps=2.79
XMqb4 q_b q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.3625 pd=5.58 ps=2.79

* output driver, split in two fingers to sit on the cell axis
XMon1 out q_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.09425 as=0.1885 pd=0.94 ps=1.88
XMon2 out q_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.09425 as=0.1885 pd=0.94 ps=1.88
XMop1 out q_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMop2 out q_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.29 as=0.58 pd=2.29 ps=4.58
.ends srlatch
