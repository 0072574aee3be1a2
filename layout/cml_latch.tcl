# cml_latch: CML latch of the comparator (xschem/cml_latch.sch), drawn by hand on IHP SG13G2.
#
# Three NMOS rows over one p-tap ring, loads on top:
#   top    R1 R2 (rppd loads) and XM10 (PMOS shunt, own n-well ring), vdd rail above
#   row 1  D XM8 XM1 XM2 XM2 XM1 XM9 | XM3 XM4 XM4 XM3 D : input pair and cross pair each
#          common-centroid (ABBA) with dummies at the row ends; XM8/XM9 flank the input pair
#   row 2  D XM5 XM6 XM6 XM5 D : clock pair common-centroid, ckp and ckn straps of equal length
#   row 3  XM7 tail, 24 fingers, sources straight down to the vss rail
# Wiring: M2 columns of the generators, M3 horizontal straps along each row, M4 vertical jumpers.
# Pins: dp dn west on M3, qp qn east on M3, ckp ckn vbn south on M3, vdd vss rails on M1.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cml_latch.tcl

set cellname cml_latch
set layout_dir [file normalize [file dirname [info script]]]
file mkdir build/layout
cd build/layout
file delete -force $cellname.mag $cellname.gds
load $cellname
box values 0 0 0 0

# ---- devices: sizes as in the schematic, one gencell per device (w here is per finger) ----
proc makecell {type args} { return [magic::gencell_makecell sg13g2::$type {*}$args] }
set nfin  {guard 0 doports 0}
set xm1  [makecell sg13_lv_nmos w 2 l 0.13 nf 1 {*}$nfin]                ;# XM1 w=4u ng=2 l=0.13u: 2 single fingers
set xm2  [makecell sg13_lv_nmos w 2 l 0.13 nf 1 {*}$nfin]                ;# XM2 w=4u ng=2 l=0.13u: 2 single fingers
set xm3  [makecell sg13_lv_nmos w 2 l 0.13 nf 2 conn_gates 1 {*}$nfin]   ;# XM3 w=8u ng=4 l=0.13u: 2 units of 2 fingers
set xm4  [makecell sg13_lv_nmos w 2 l 0.13 nf 2 conn_gates 1 {*}$nfin]   ;# XM4 w=8u ng=4 l=0.13u: 2 units of 2 fingers
set xm5  [makecell sg13_lv_nmos w 2 l 0.13 nf 2 conn_gates 1 {*}$nfin]   ;# XM5 w=8u ng=4 l=0.13u: 2 units of 2 fingers
set xm6  [makecell sg13_lv_nmos w 2 l 0.13 nf 2 conn_gates 1 {*}$nfin]   ;# XM6 w=8u ng=4 l=0.13u: 2 units of 2 fingers
set xm7  [makecell sg13_lv_nmos w 2 l 0.3 nf 24 conn_gates 1 botc 0 {*}$nfin] ;# XM7 w=48u ng=24 l=0.3u tail
set xm8  [makecell sg13_lv_nmos w 2 l 0.13 nf 1 {*}$nfin]                ;# XM8 w=2u ng=1 l=0.13u, kickback cancel
set xm9  [makecell sg13_lv_nmos w 2 l 0.13 nf 1 {*}$nfin]                ;# XM9 w=2u ng=1 l=0.13u, kickback cancel
set xm10 [makecell sg13_lv_pmos w 1 l 0.13 nf 1 guard 1 doports 0]       ;# XM10 w=1u ng=1 l=0.13u, n-well ring to vdd
set rl   [makecell rppd w 1 l 2.75 bar 0 guard 0 doports 0]              ;# R1, R2 rppd w=1u l=2.75u
set dum  [makecell sg13_lv_nmos w 2 l 0.13 nf 1 viasrc 0 viadrn 0 viagate 0 {*}$nfin] ;# dummy finger, all vss
load $cellname

# ---- drawing procedures (um) ----
source [file join $layout_dir paint.tcl]
# horizontal strap on M3, 0.2 um wide, centred on y
proc hstrap {x1 x2 y} { rect metal3 $x1 [expr {$y-0.1}] $x2 [expr {$y+0.1}] }
# vertical jumper on M4, 0.2 um wide, centred on x
proc vstrap {x y1 y2} { rect metal4 [expr {$x-0.1}] $y1 [expr {$x+0.1}] $y2 }
# widen a single finger's M2 gate pad (area rule) at (x, y)
proc gpad {x y} { rect metal2 [expr {$x-0.3}] [expr {$y-0.145}] [expr {$x+0.3}] [expr {$y+0.145}] }
proc label_pin {name layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $name c $layer
    port make
}

# ---- floorplan (um) ----
set W   20.0          ;# cell width
set cx  10.0          ;# axis of the rows
set Y3  2.5           ;# tail row
set Y2  5.9           ;# clock row
set Y1  9.3           ;# data row
set Y0  14.0          ;# loads
set Ytop 17.2         ;# top of vdd rail
set sd  0.255         ;# half finger pitch, l=0.13u
set gy  1.22          ;# gate contacts above and below a row
set yqp 0.6           ;# row 1 strap levels, relative to its centre: qp over the dp side,
set ysrc 0.0          ;#   the sources (track, hold) between, qn over the dn side, so that
set yqn -0.6          ;#   qp and qn are 1 um apart with a quiet strap between them
set y2t 0.615         ;# row 2 strap levels: track, hold, tail
set y2h 0.205
set ylo -0.41

# ---- supply rails and p-tap ring ----
rect metal1 0 0 $W 1.0
rect psd 0.2 0.2 [expr {$W-0.2}] 0.8
rect psc 0.3 0.3 [expr {$W-0.3}] 0.7
foreach {x1 x2} [list 0 1.0 [expr {$W-1.0}] $W] {
    rect metal1 $x1 0 $x2 11.55
    rect psd [expr {$x1+0.2}] 0.2 [expr {$x2-0.2}] 11.5
    rect psc [expr {$x1+0.3}] 0.3 [expr {$x2-0.3}] 11.4
}
rect metal1 0 10.95 $W 11.55
rect psd 0.2 11.0 [expr {$W-0.2}] 11.5
rect psc 0.3 11.1 [expr {$W-0.3}] 11.4
rect metal1 0 [expr {$Ytop-1.0}] $W $Ytop

# ---- row 1: data pair and cross pair ----
set p [list 2.95 4.05 5.15 6.25 7.35 8.45 9.55 10.9 12.5 14.1 15.7 17.05]
foreach {inst cell} {xd1 dum xm8 xm8 xm1a xm1 xm2a xm2 xm2b xm2 xm1b xm1 xm9 xm9 xm3a xm3 xm4a xm4 xm4b xm4 xm3b xm3 xd2 dum} x $p {
    place $inst [set $cell] $x $Y1
}
lassign $p p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11
# dummies: everything on M1, tied to the side rings
foreach x [list $p0 $p11] { rect metal1 [expr {$x-0.385}] [expr {$Y1-1.325}] [expr {$x+0.385}] [expr {$Y1+1.325}] }
rect metal1 1.0 [expr {$Y1-0.2}] $p0 [expr {$Y1+0.2}]
rect metal1 $p11 [expr {$Y1-0.2}] [expr {$W-1.0}] [expr {$Y1+0.2}]
# single-finger gate pads
foreach x [list $p1 $p2 $p3 $p4 $p5 $p6] { gpad $x [expr {$Y1+$gy}]; gpad $x [expr {$Y1-$gy}] }
# gate straps: dp on top (XM8, XM1), dn below (XM2, XM9); cross pair gates qp on top (XM3), qn below (XM4)
hstrap 0 [expr {$p5+0.3}] [expr {$Y1+$gy}]
foreach x [list $p1 $p2 $p5] { cut via2 $x [expr {$Y1+$gy}] }
hstrap 0 [expr {$p6+0.3}] [expr {$Y1-$gy}]
foreach x [list $p3 $p4 $p6] { cut via2 $x [expr {$Y1-$gy}] }
hstrap [expr {$p7-0.66}] [expr {$p10+0.66}] [expr {$Y1+$gy}]
foreach x [list $p7 $p10] { cut via2 [expr {$x-$sd}] [expr {$Y1+$gy}]; cut via2 [expr {$x+$sd}] [expr {$Y1+$gy}] }
hstrap [expr {$p7-0.66}] [expr {$p10+0.66}] [expr {$Y1-$gy}]
foreach x [list $p8 $p9] { cut via2 [expr {$x-$sd}] [expr {$Y1-$gy}]; cut via2 [expr {$x+$sd}] [expr {$Y1-$gy}] }
# source and drain straps
hstrap [expr {$p2-$sd-0.15}] $W [expr {$Y1+$yqn}]
foreach x [list [expr {$p2-$sd}] [expr {$p5+$sd}] [expr {$p6-$sd}] [expr {$p6+$sd}] $p7 $p10] { cut via2 $x [expr {$Y1+$yqn}] }
hstrap [expr {$p1-$sd-0.15}] $W [expr {$Y1+$yqp}]
foreach x [list [expr {$p1-$sd}] [expr {$p1+$sd}] [expr {$p3+$sd}] [expr {$p4-$sd}] $p8 $p9] { cut via2 $x [expr {$Y1+$yqp}] }
hstrap [expr {$p2+$sd-0.15}] [expr {$p5-$sd+0.15}] [expr {$Y1+$ysrc}]
foreach x [list [expr {$p2+$sd}] [expr {$p3-$sd}] [expr {$p4+$sd}] [expr {$p5-$sd}]] { cut via2 $x [expr {$Y1+$ysrc}] }
hstrap [expr {$p7-0.66}] [expr {$p10+0.66}] [expr {$Y1+$ysrc}]
foreach x [list $p7 $p8 $p9 $p10] { cut via2 [expr {$x-0.51}] [expr {$Y1+$ysrc}]; cut via2 [expr {$x+0.51}] [expr {$Y1+$ysrc}] }

# ---- row 2: clock pair ----
set q [list 6.25 7.6 9.2 10.8 12.4 13.75]
foreach {inst cell} {xd3 dum xm5a xm5 xm6a xm6 xm6b xm6 xm5b xm5 xd4 dum} x $q {
    place $inst [set $cell] $x $Y2
}
lassign $q q0 q1 q2 q3 q4 q5
foreach x [list $q0 $q5] { rect metal1 [expr {$x-0.385}] [expr {$Y2-1.325}] [expr {$x+0.385}] [expr {$Y2+1.325}] }
rect metal1 1.0 [expr {$Y2-0.2}] $q0 [expr {$Y2+0.2}]
rect metal1 $q5 [expr {$Y2-0.2}] [expr {$W-1.0}] [expr {$Y2+0.2}]
# ckp on top of XM5, ckn below XM6, equal lengths
hstrap [expr {$q1-0.51}] [expr {$q4+0.51}] [expr {$Y2+$gy}]
foreach x [list $q1 $q4] { cut via2 [expr {$x-$sd}] [expr {$Y2+$gy}]; cut via2 [expr {$x+$sd}] [expr {$Y2+$gy}] }
hstrap [expr {$q1-0.51}] [expr {$q4+0.51}] [expr {$Y2-$gy}]
foreach x [list $q2 $q3] { cut via2 [expr {$x-$sd}] [expr {$Y2-$gy}]; cut via2 [expr {$x+$sd}] [expr {$Y2-$gy}] }
# track (XM5 drains), hold (XM6 drains), tail (all outer columns)
hstrap [expr {$q1-0.15}] [expr {$q4+0.15}] [expr {$Y2+$y2t}]
foreach x [list $q1 $q4] { cut via2 $x [expr {$Y2+$y2t}] }
hstrap [expr {$q2-0.15}] [expr {$q3+0.15}] [expr {$Y2+$y2h}]
foreach x [list $q2 $q3] { cut via2 $x [expr {$Y2+$y2h}] }
hstrap [expr {$q1-0.66}] [expr {$q4+0.66}] [expr {$Y2+$ylo}]
foreach x [list $q1 $q2 $q3 $q4] { cut via2 [expr {$x-0.51}] [expr {$Y2+$ylo}]; cut via2 [expr {$x+0.51}] [expr {$Y2+$ylo}] }

# ---- row 3: tail ----
place xm7 $xm7 $cx $Y3
for {set k 0} {$k <= 24} {incr k} {
    set x [expr {$cx + ($k-12)*0.68}]
    if {$k % 2 == 0} {
        rect metal1 [expr {$x-0.13}] 0.9 [expr {$x+0.13}] [expr {$Y3-0.9}]
    } else {
        cut via2 $x [expr {$Y3+0.2}]
    }
}
hstrap [expr {$cx-8.26}] [expr {$cx+8.26}] [expr {$Y3+0.2}]
# vbn from the gate bar
rect metal2 [expr {$cx-0.6}] [expr {$Y3+$gy-0.145}] [expr {$cx+0.6}] [expr {$Y3+$gy+0.145}]
cut via2 [expr {$cx-0.34}] [expr {$Y3+$gy}]
cut via2 [expr {$cx+0.34}] [expr {$Y3+$gy}]
hstrap [expr {$cx-0.5}] [expr {$cx+0.5}] [expr {$Y3+$gy}]
cut via3 $cx [expr {$Y3+$gy}]

# ---- loads: R1 (qn), R2 (qp), XM10 ----
set xr1 9.0
set xr2 7.0
set xp  12.7
place r1 $rl $xr1 $Y0
place r2 $rl $xr2 $Y0
place xm10 $xm10 $xp $Y0
foreach x [list $xr1 $xr2] {
    rect metal1 [expr {$x-0.48}] [expr {$Y0+1.47}] [expr {$x+0.48}] [expr {$Ytop-0.5}]
    cut via2 $x [expr {$Y0-1.655}]
    rect metal3 [expr {$x-0.3}] [expr {$Y0-1.805}] [expr {$x+0.3}] [expr {$Y0-1.505}]
    cut via3 $x [expr {$Y0-1.655}]
}
# XM10's n-well ring to vdd, its columns to the qn and qp jumpers, its gate to ckn
rect metal1 [expr {$xp-0.4}] [expr {$Y0+1.05}] [expr {$xp+0.4}] [expr {$Ytop-0.5}]
gpad $xp [expr {$Y0+0.72}]
gpad $xp [expr {$Y0-0.72}]
cut via2 [expr {$xp-$sd}] $Y0
hstrap [expr {$xp-1.1}] [expr {$xp-$sd+0.15}] $Y0
cut via2 [expr {$xp+$sd}] $Y0
hstrap [expr {$xp+$sd-0.15}] [expr {$xp+1.1}] $Y0
cut via2 $xp [expr {$Y0-0.72}]
hstrap [expr {$xp-0.4}] [expr {$xp+0.4}] [expr {$Y0-0.72}]

# ---- M4 jumpers ----
set xckp 7.3
set xckn 12.7
set xtrk 7.9
set xhld 10.6
set xqn  11.8
set xqp  13.6
# loads to the outputs
vstrap $xr1 [expr {$Y1+$yqn-0.15}] [expr {$Y0-1.505}]
cut via3 $xr1 [expr {$Y1+$yqn}]
vstrap $xr2 [expr {$Y1+$yqp-0.15}] [expr {$Y0-1.505}]
cut via3 $xr2 [expr {$Y1+$yqp}]
# XM10 and the cross-pair gates
vstrap $xqn [expr {$Y1-$gy-0.15}] [expr {$Y0+0.15}]
foreach y [list [expr {$Y1-$gy}] [expr {$Y1+$yqn}] $Y0] { cut via3 $xqn $y }
vstrap $xqp [expr {$Y1+$yqp-0.15}] [expr {$Y0+0.15}]
foreach y [list [expr {$Y1+$yqp}] [expr {$Y1+$gy}] $Y0] { cut via3 $xqp $y }
# track and hold down to the clock pair
vstrap $xtrk [expr {$Y2+$y2t-0.15}] [expr {$Y1+$ysrc+0.15}]
cut via3 $xtrk [expr {$Y2+$y2t}]
cut via3 $xtrk [expr {$Y1+$ysrc}]
vstrap $xhld [expr {$Y2+$y2h-0.15}] [expr {$Y1+$ysrc+0.15}]
cut via3 $xhld [expr {$Y2+$y2h}]
cut via3 $xhld [expr {$Y1+$ysrc}]
# tail, twice, mirrored about the axis
foreach x [list [expr {$cx-1.2}] [expr {$cx+1.2}]] {
    vstrap $x [expr {$Y3+0.05}] [expr {$Y2+$ylo+0.15}]
    cut via3 $x [expr {$Y3+0.2}]
    cut via3 $x [expr {$Y2+$ylo}]
}
# clocks and bias to the south pins
vstrap $xckp 0.1 [expr {$Y2+$gy+0.15}]
cut via3 $xckp [expr {$Y2+$gy}]
vstrap $xckn 0.1 [expr {$Y0-0.57}]
cut via3 $xckn [expr {$Y2-$gy}]
cut via3 $xckn [expr {$Y0-0.72}]
vstrap $cx 0.1 [expr {$Y3+$gy+0.15}]
foreach {name x} [list ckp $xckp ckn $xckn vbn $cx] {
    rect metal3 [expr {$x-0.3}] 0.1 [expr {$x+0.3}] 0.9
    cut via3 $x 0.5
}

# ---- pins ----
label_pin vdd metal1 0 [expr {$Ytop-1.0}] $W $Ytop
label_pin vss metal1 0 0 $W 1.0
label_pin dp metal3 0 [expr {$Y1+$gy-0.1}] 0.6 [expr {$Y1+$gy+0.1}]
label_pin dn metal3 0 [expr {$Y1-$gy-0.1}] 0.6 [expr {$Y1-$gy+0.1}]
label_pin ckp metal3 [expr {$xckp-0.3}] 0.1 [expr {$xckp+0.3}] 0.9
label_pin ckn metal3 [expr {$xckn-0.3}] 0.1 [expr {$xckn+0.3}] 0.9
label_pin qp metal3 [expr {$W-0.6}] [expr {$Y1+$yqp-0.1}] $W [expr {$Y1+$yqp+0.1}]
label_pin qn metal3 [expr {$W-0.6}] [expr {$Y1+$yqn-0.1}] $W [expr {$Y1+$yqn+0.1}]
label_pin vbn metal3 [expr {$cx-0.3}] 0.1 [expr {$cx+0.3}] 0.9

# ---- write ----
select top cell
drc style drc(full)
drc check
drc catchup
puts "DRC magic $cellname: [drc count total]"
foreach {why boxes} [drc listall why] { puts "  $why ([llength $boxes]) [lrange $boxes 0 3]" }
writeall force
gds write $cellname.gds
quit -noprompt
