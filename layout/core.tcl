# core: the comparator (preamp, five cml_latch) and the DAC switches (dac_switch), as in
# spice/core.spice, placed and wired by hand on IHP SG13G2.
#
# Left to right: preamp | L1 (xl1b, xl1a above it) | L2 (xl2) | L3 (xl3b, xl3a above) | dac_switch.
# The two latches of L1 and of L3 stand one above the other in the same orientation, so their
# inputs, outputs and clock trunks line up: each pair shares one Metal4 jumper per differential
# net in the gap west and east of it, and one Metal5 line per clock, which lands on both latches'
# own Metal4 clock trunks. A bus of Metal3 lines under the cells carries the clocks, vbn, ib_cmp,
# ib_sw and en from the west edge; Metal4 or Metal5 verticals take them up to the pins.
# Supplies, about 8.4 mA: vss on a Metal1 plate under the bus, joined to the cells' bottom rails,
# and a Metal1 strap in the gaps east of L1 and L3 for the upper latches' vss; vdd on a band of
# Metal1 and Metal2 over the cells, fed from each cell's vdd rail.
# The cells are read from their own GDS (build/layout) unchanged.

set cellname core
set layout_dir [file normalize [file dirname [info script]]]
file mkdir build/layout
cd build/layout
file delete -force $cellname.gds
gds readonly true
foreach c {preamp cml_latch dac_switch} { gds read $c.gds }
# dac_switch's size and pin places are read from its own labels, so that its script may move them
load dac_switch
box values 0 0 0 0
foreach n {dp dn ckp ckn en ib_sw isrc tp tn dout dclk vdd} {
    findlabel $n
    set dpin($n) [box values]
}
select top cell
set dbox [box values]
load $cellname
box values 0 0 0 0

source [file join $layout_dir paint.tcl]
proc hstrap {x1 x2 y {w 0.2}} { rect metal3 $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
proc vstrap {x y1 y2} { rect metal4 [expr {$x-0.1}] $y1 [expr {$x+0.1}] $y2 }
# Metal4 jumper between two Metal3 levels at x
proc jump {x ya yb} {
    if {$ya > $yb} { lassign [list $ya $yb] yb ya }
    vstrap $x [expr {$ya-0.15}] [expr {$yb+0.15}]
    cut via3 $x $ya
    cut via3 $x $yb
}
# Metal5 line at x from a bus line (Metal3) to the clock or vbn trunks of the latches at ys
proc m5line {x ybus ys} {
    set ytop [lindex [lsort -real $ys] end]
    rect metal5 [expr {$x-0.2}] [expr {$ybus-0.3}] [expr {$x+0.2}] [expr {$ytop+0.3}]
    rect metal4 [expr {$x-0.15}] [expr {$ybus-0.4}] [expr {$x+0.15}] [expr {$ybus+0.4}]
    cut via3 $x $ybus
    cut via4 $x $ybus
    foreach y $ys {
        rect metal4 [expr {$x-0.15}] [expr {$y-0.4}] [expr {$x+0.15}] [expr {$y+0.4}]
        cut via4 $x $y
    }
}
proc label_pin {name layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $name c $layer
    port make
}

# ---- placement (um); cell pins in their own coordinates are noted beside ----
set Yc 9.4                    ;# cells stand on the bus
set HL 17.2                   ;# cml_latch height
set Ya [expr {$Yc+$HL+0.6}]   ;# upper latch of a pair
set xP  0.0                   ;# preamp 31 x 29.8
set xL1 35.0                  ;# latches 20 x 17.2
set xL2 59.0
set xL3 83.0
set xD  [expr {109.0-[lindex $dbox 0]}]   ;# dac_switch
set Wc [expr {$xD + [lindex $dbox 2]}]
set Htop [expr {$Ya+$HL}]     ;# top of the cells
set Hc [expr {$Htop+3.0}]      ;# top of the core
place xpre preamp $xP $Yc
place xl1b cml_latch $xL1 $Yc
place xl1a cml_latch $xL1 $Ya
place xl2 cml_latch $xL2 $Yc
place xl3b cml_latch $xL3 $Yc
place xl3a cml_latch $xL3 $Ya
place xswitch dac_switch $xD $Yc

# latch pins (cell coordinates)
set ldp 10.52
set ldn 8.08
set lqp 9.9
set lqn 8.7
set lckp 7.3
set lckn 12.7
set lvbn 10.0
set lpin 0.5

# ---- supplies ----
rect metal1 0 0 $Wc [expr {$Yc+1.0}]                            ;# vss: plate under the bus, the cells' bottom rails
rect metal1 0 [expr {$Htop-1.0}] $Wc $Hc                        ;# vdd: band over the top
rect metal2 0 [expr {$Htop+0.2}] $Wc $Hc
rect via1 0.3 [expr {$Htop+0.5}] [expr {$Wc-0.3}] [expr {$Hc-0.3}]
rect metal1 $xP [expr {$Yc+28.8}] [expr {$xP+31.0}] $Htop       ;# preamp vdd up to it
rect metal1 [expr {$xL2+0.5}] [expr {$Yc+16.2}] [expr {$xL2+19.5}] $Htop   ;# xl2 vdd up to it
rect metal1 [expr {$xD+[lindex $dpin(vdd) 0]}] [expr {$Yc+[lindex $dpin(vdd) 1]}] [expr {$xD+[lindex $dpin(vdd) 2]}] $Htop ;# dac_switch vdd up to it
# xl1b's vdd: strap in the gap west of L1
rect metal1 33.0 [expr {$Yc+16.2}] 34.0 $Htop
rect metal1 33.0 [expr {$Yc+16.2}] $xL1 [expr {$Yc+17.2}]
# xl3b's vdd: joined to xl2's vdd rail
rect metal1 [expr {$xL2+20.0}] [expr {$Yc+16.2}] $xL3 [expr {$Yc+17.2}]
# xl1a's and xl3a's vss: straps in the gaps east of L1 and L3
foreach {x0 xs} [list [expr {$xL1+20.0}] 57.8 [expr {$xL3+20.0}] 103.4] {
    rect metal1 $xs $Yc [expr {$xs+0.8}] [expr {$Ya+1.0}]
    rect metal1 $x0 $Ya [expr {$xs+0.8}] [expr {$Ya+1.0}]
}

# ---- bus under the cells: Metal3 lines, 0.4 um wide; each clock pair of equal length between
# two vss shields, so that ck1p and ck1n (ck3p and ck3n) see the same neighbours ----
set yb(vbn)    8.6
set yb(ck1p)   7.0
set yb(ck1n)   6.2
set yb(ck3p)   4.6
set yb(ck3n)   3.8
set yb(ib_cmp) 2.2
set yb(ib_sw)  1.4
set yb(en)     0.6
set xend(vbn)    [expr {$xL3+$lvbn+0.3}]
set xend(ck1p)   107.0
set xend(ck1n)   107.0
set xend(ck3p)   [expr {$xL3+$lckn+0.3}]
set xend(ck3n)   [expr {$xL3+$lckn+0.3}]
foreach {y x1} [list 3.0 [expr {$xL3+$lckn+0.5}] 5.4 107.2 7.8 107.2] {
    rect metal3 0 [expr {$y-0.15}] $x1 [expr {$y+0.15}]
    for {set x 1.0} {$x < $x1-0.5} {set x [expr {$x+6.0}]} {
        rect metal2 [expr {$x-0.15}] [expr {$y-0.3}] [expr {$x+0.15}] [expr {$y+0.3}]
        cut via1 $x $y
        cut via2 $x $y
    }
}
set xend(ib_cmp) 6.2
set xend(ib_sw)  107.6
set xend(en)     108.2
foreach net {vbn ck1p ck1n ck3p ck3n ib_cmp ib_sw en} {
    set x0 [expr {$net eq "vbn" ? 9.2 : 0.0}]
    hstrap $x0 $xend($net) $yb($net) 0.4
}
# preamp: ib_cmp and vbn pins (5.9 and 9.5, on its own Metal4 trunks)
foreach {net x} {ib_cmp 5.9 vbn 9.5} {
    vstrap [expr {$xP+$x}] [expr {$yb($net)-0.3}] [expr {$Yc+0.6}]
    cut via3 [expr {$xP+$x}] $yb($net)
}
# latches: L1 takes ck1n on ckp and ck1p on ckn, L2 the reverse, L3 ck3n on ckp and ck3p on ckn
set ya [expr {$Ya+$lpin}]
set yc [expr {$Yc+$lpin}]
m5line [expr {$xL1+$lckp}] $yb(ck1n) [list $yc $ya]
m5line [expr {$xL1+$lckn}] $yb(ck1p) [list $yc $ya]
m5line [expr {$xL1+$lvbn}] $yb(vbn) [list $yc $ya]
m5line [expr {$xL2+$lckp}] $yb(ck1p) [list $yc]
m5line [expr {$xL2+$lckn}] $yb(ck1n) [list $yc]
m5line [expr {$xL2+$lvbn}] $yb(vbn) [list $yc]
m5line [expr {$xL3+$lckp}] $yb(ck3n) [list $yc $ya]
m5line [expr {$xL3+$lckn}] $yb(ck3p) [list $yc $ya]
m5line [expr {$xL3+$lvbn}] $yb(vbn) [list $yc $ya]

# ---- preamp to L1: pre_p (outp 17.4) to dp, pre_n (outn 16.2) to dn ----
set yo [expr {$Yc+17.4}]   ;# preamp outp
set yn [expr {$Yc+16.2}]   ;# preamp outn
hstrap 30.4 32.55 $yo
jump 32.4 [expr {$Yc+$ldp}] [expr {$Ya+$ldp}]
cut via3 32.4 $yo
hstrap 30.4 33.55 $yn
jump 33.4 [expr {$Yc+$ldn}] [expr {$Ya+$ldn}]
cut via3 33.4 $yn
foreach y [list $Yc $Ya] {
    hstrap 32.25 [expr {$xL1+0.6}] [expr {$y+$ldp}]
    hstrap 33.25 [expr {$xL1+0.6}] [expr {$y+$ldn}]
}

# ---- latch pair (or single latch) at x0 to the next latch inputs at x1 ----
# xp, xn: Metal4 jumpers of the positive and negative output in the gap
proc link {x0 ysrc x1 ydst xp xn} {
    global lqp lqn ldp ldn
    set yall_p {}
    set yall_n {}
    foreach y $ysrc {
        hstrap [expr {$x0-0.6}] [expr {$xp+0.15}] [expr {$y+$lqp}]
        hstrap [expr {$x0-0.6}] [expr {$xn+0.15}] [expr {$y+$lqn}]
        lappend yall_p [expr {$y+$lqp}]
        lappend yall_n [expr {$y+$lqn}]
    }
    foreach y $ydst {
        hstrap [expr {$xp-0.15}] [expr {$x1+0.6}] [expr {$y+$ldp}]
        hstrap [expr {$xn-0.15}] [expr {$x1+0.6}] [expr {$y+$ldn}]
        lappend yall_p [expr {$y+$ldp}]
        lappend yall_n [expr {$y+$ldn}]
    }
    foreach x [list $xp $xn] ys [list $yall_p $yall_n] {
        set ys [lsort -real $ys]
        vstrap $x [expr {[lindex $ys 0]-0.15}] [expr {[lindex $ys end]+0.15}]
        foreach y $ys { cut via3 $x $y }
    }
}
# L1 to L2: first_p, first_n
link [expr {$xL1+20.0}] [list $Yc $Ya] $xL2 [list $Yc] 56.0 57.0
# L2 to L3: second_p, second_n
link [expr {$xL2+20.0}] [list $Yc] $xL3 [list $Yc $Ya] 80.4 81.4

# ---- L3 to dac_switch: dp, dn ----
foreach y [list $Yc $Ya] {
    hstrap [expr {$xL3+19.4}] 104.35 [expr {$y+$lqp}]
    hstrap [expr {$xL3+19.4}] 105.35 [expr {$y+$lqn}]
}
proc ymid {b} { return [expr {([lindex $b 1]+[lindex $b 3])/2.0}] }
set ydp [expr {$Yc+[ymid $dpin(dp)]}]
set ydn [expr {$Yc+[ymid $dpin(dn)]}]
hstrap 104.05 [expr {$xD+0.4}] $ydp 0.22
hstrap 105.05 [expr {$xD+0.4}] $ydn 0.22
vstrap 104.2 [expr {$ydp-0.15}] [expr {$Ya+$lqp+0.15}]
foreach y [list $ydp [expr {$Yc+$lqp}] [expr {$Ya+$lqp}]] { cut via3 104.2 $y }
vstrap 105.2 [expr {$ydn-0.15}] [expr {$Ya+$lqn+0.15}]
foreach y [list $ydn [expr {$Yc+$lqn}] [expr {$Ya+$lqn}]] { cut via3 105.2 $y }
# its ckp takes ck1n, its ckn ck1p; ib_sw and en
foreach {net x ypin} [list ck1p 106.2 [ymid $dpin(ckn)] ck1n 106.8 [ymid $dpin(ckp)] ib_sw 107.4 [ymid $dpin(ib_sw)] en 108.0 [ymid $dpin(en)]] {
    set y [expr {$Yc+$ypin}]
    vstrap $x [expr {$yb($net)-0.3}] [expr {$y+0.15}]
    cut via3 $x $yb($net)
    cut via3 $x $y
    hstrap [expr {$x-0.15}] [expr {$xD+0.4}] $y 0.22
}

# ---- ports ----
label_pin vdd metal1 0 [expr {$Htop-1.0}] $Wc $Hc
label_pin vss metal1 0 0 $Wc [expr {$Yc+1.0}]
label_pin inp metal3 0 [expr {$Yc+18.02-0.1}] 0.6 [expr {$Yc+18.02+0.1}]
label_pin inn metal3 0 [expr {$Yc+15.58-0.1}] 0.6 [expr {$Yc+15.58+0.1}]
foreach net {ck1p ck1n ck3p ck3n ib_cmp ib_sw en} {
    label_pin $net metal3 0 [expr {$yb($net)-0.2}] 0.6 [expr {$yb($net)+0.2}]
}
# dac_switch's east pins, on its own Metal3
foreach net {isrc tp tn dout dclk} {
    lassign $dpin($net) x1 y1 x2 y2
    rect metal3 [expr {$xD+$x1}] [expr {$Yc+$y1}] [expr {$xD+$x2}] [expr {$Yc+$y2}]
    label_pin $net metal3 [expr {$xD+$x1}] [expr {$Yc+$y1}] [expr {$xD+$x2}] [expr {$Yc+$y2}]
}
rect metal3 0 [expr {$Yc+18.02-0.1}] 0.6 [expr {$Yc+18.02+0.1}]
rect metal3 0 [expr {$Yc+15.58-0.1}] 0.6 [expr {$Yc+15.58+0.1}]

# ---- write ----
select top cell
puts "core: [f $Wc] x [f $Hc] um"
gds write $cellname.gds
quit -noprompt
