# Clock gate and control buffers, one row of kit standard cells

snap internal
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
load clockgate

proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Kit cell with its origin at x on the row
proc place {name cell x} {
    box 0 0 0 0
    getcell sky130_fd_sc_hd__$cell child 0 0 parent [um $x] 0
    identify $name
    select clear
}

# li1 pin up to metal1 through one mcon, the metal1 pad wider than tall
proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.17}] [expr {$y - 0.13}] [expr {$x + 0.17}] [expr {$y + 0.13}]
}

# li1 pin up to metal2, via1 stacked on the mcon
proc stack {x y} {
    mcon $x $y
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Wires between pin centres run 0.16 um past them, so each via keeps its wider enclosure along the wire.
proc hwire {layer y x1 x2} { rect $layer [expr {$x1 - 0.16}] [expr {$y - 0.13}] [expr {$x2 + 0.16}] [expr {$y + 0.13}] }
proc vwire {layer x y1 y2} { rect $layer [expr {$x - 0.13}] [expr {$y1 - 0.16}] [expr {$x + 0.13}] [expr {$y2 + 0.16}] }

proc pin {index name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# Port stubs on metal2 run from the pin's via to the top or bottom edge.
set top 2.96
set bottom -0.24
proc port_up {index name x y} {
    global top
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] $top
    pin $index $name metal2 [expr {$x - 0.13}] [expr {$top - 0.3}] [expr {$x + 0.13}] $top
}
proc port_down {index name x y} {
    global bottom
    rect metal2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$y + 0.16}]
    pin $index $name metal2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$bottom + 0.3}]
}

# row, origins in um
# The clock path (and2_4, dlclkp_1, clkbuf_4) abuts with no tap inside it. Its 12.42 um of row
# has a tap at each end, so no diffusion is more than 6.3 um from one.
place tap0 tapvpwrvgnd_1 0.0
place Xhold_or or2_2 0.46
place Xpd_n inv_1 2.76
place tap1 tapvpwrvgnd_1 4.14
place Xclk_and and2_4 4.60
place Xlatch_gate dlclkp_1 7.82
place Xlatch_buf clkbuf_4 14.26
place tap2 tapvpwrvgnd_1 17.02
place Xready_buf buf_2 17.48
place Xbias_buf buf_2 19.32
place Xamp_buf buf_2 21.16
place tap3 tapvpwrvgnd_1 23.0
set width 23.46

# rails
rect metal1 0 -0.24 $width 0.24
rect metal1 0 2.48 $width 2.96

# pd to the or2_2 and the inverter
stack 1.615 1.19
stack 3.205 1.19
hwire metal2 1.19 1.615 3.205

# pd_n under the clk stub to the and2_4's B pin
stack 3.665 0.57
stack 5.29 1.19
hwire metal2 0.57 3.665 5.29
vwire metal2 5.29 0.57 1.19

# clk_seq on metal1 into the dlclkp_1's own metal1 CLK strap
stack 7.59 1.19
hwire metal1 1.19 7.59 8.05

# gclk on metal1 from the latch gate to the clock buffer
mcon 14.075 0.85
mcon 14.95 0.85
hwire metal1 0.85 14.075 14.95

# remaining pins
foreach {x y} {0.695 1.19 2.535 1.87 4.83 1.53 9.84 1.56 16.79 1.19} { stack $x $y }
foreach x {17.48 19.32 21.16} {
    stack [expr {$x + 0.23}] 1.19
    stack [expr {$x + 1.145}] 1.87
}

# ports in the order of the schematic
pin 1 vdd metal1 0 2.48 $width 2.96
pin 2 vss metal1 0 -0.24 $width 0.24
port_up 3 clk 4.83 1.53
port_down 4 pd 1.615 1.19
port_up 5 latch_en 9.84 1.56
port_down 6 seq_ready 17.71 1.19
port_down 7 seq_bias_pd 19.55 1.19
port_down 8 seq_amp_pd 21.39 1.19
port_down 9 seq_hold 0.695 1.19
port_down 10 clk_seq 7.59 1.19
port_up 11 clk_latch 16.79 1.19
port_up 12 ready 18.625 1.87
port_up 13 bias_pd 20.465 1.87
port_up 14 amp_pd 22.305 1.87
port_up 15 hold 2.535 1.87

# Only the top cell is written, so that the kit's own views are never touched.
save clockgate
gds write clockgate
quit -noprompt
