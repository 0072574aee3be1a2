# preamp: two-stage preamplifier with its swing-control loop (xschem/preamp.sch), drawn by hand
# on IHP SG13G2.
#
# Rows, bottom to top, over a p-tap ring (vss rail below, vdd rail with the load resistors above):
#   T1, T2  tails XM17 (two halves of 16 fingers) and XM26 (two halves of 12), gates facing on vbn
#   V1      p-tap bar (vss) between the tails and the bias row
#   B1      bias devices with sources on vss: XM1 XM10 XM2 XM9 XM5 XM6 XM7
#   B2      swing OTA pair XM11 XM12 and the replica XM8
#   S       first stage D XM15 XM16 XM16 XM15 D and second stage D XM24 XM25 XM25 XM24 D,
#           each pair common-centroid with dummies
#   P       PMOS in one n-well: XM3 XM4 XM27 XM13 XM14, sources up to an n-tap bar (vdd)
#   L       loads R4 R5 (first stage) R10 R11 (second stage) under the vdd rail
# The long resistors R1 R2 R3 stand on the east side; R2 (32 um) is drawn as two 16 um halves in
# series. C1 (10x10 um cap_cmim, vbn to vss) lies over the tails and the bias row.
# Wiring: M2 columns of the generators, M3 horizontal straps, M4 vertical jumpers.
# Pins: inp inn west on M3, outp outn east on M3, ib_cmp vbn south on M3, vdd vss rails on M1.

set cellname preamp
set layout_dir [file normalize [file dirname [info script]]]
file mkdir build/layout
cd build/layout
file delete -force $cellname.mag $cellname.gds
load $cellname
box values 0 0 0 0

# ---- devices: sizes as in the schematic, one gencell per device (w here is per finger) ----
proc makecell {type args} { return [magic::gencell_makecell sg13g2::$type {*}$args] }
set n0 {guard 0 doports 0}
set xm1  [makecell sg13_lv_nmos w 2 l 0.3 nf 2 conn_gates 1 botc 0 {*}$n0]   ;# XM1 w=4u ng=2 l=0.3u, ib_cmp diode
set xm2  [makecell sg13_lv_nmos w 1 l 0.3 nf 1 botc 0 {*}$n0]                ;# XM2 w=1u l=0.3u
set xm3  [makecell sg13_lv_pmos w 0.15 l 4 nf 1 topc 0 gate_to_diffcont 0.3 {*}$n0] ;# XM3 w=0.15u l=4u weak pull-up (contacts 0.11u further out: M1.b)
set xm4  [makecell sg13_lv_pmos w 1 l 0.13 nf 1 topc 0 {*}$n0]               ;# XM4 w=1u l=0.13u
set xm5  [makecell sg13_lv_nmos w 0.5 l 0.13 nf 1 botc 0 viasrc 0 viadrn 0 {*}$n0]             ;# XM5 w=0.5u l=0.13u
set xm6  [makecell sg13_lv_nmos w 1 l 0.13 nf 1 botc 0 {*}$n0]               ;# XM6 w=1u l=0.13u
set xm7  [makecell sg13_lv_nmos w 2 l 0.13 nf 2 conn_gates 1 botc 0 {*}$n0]  ;# XM7 w=4u ng=2 l=0.13u
set xm8  [makecell sg13_lv_nmos w 0.5 l 0.13 nf 1 botc 0 viasrc 0 viadrn 0 {*}$n0]             ;# XM8 w=0.5u l=0.13u
set xm9  [makecell sg13_lv_nmos w 2 l 0.3 nf 3 conn_gates 1 botc 0 {*}$n0]   ;# XM9 w=6u ng=3 l=0.3u
set xm10 [makecell sg13_lv_nmos w 2 l 0.3 nf 2 conn_gates 1 botc 0 {*}$n0]   ;# XM10 w=4u ng=2 l=0.3u
set xm11 [makecell sg13_lv_nmos w 2 l 0.3 nf 2 conn_gates 1 {*}$n0]          ;# XM11 w=4u ng=2 l=0.3u
set xm12 [makecell sg13_lv_nmos w 2 l 0.3 nf 2 conn_gates 1 {*}$n0]          ;# XM12 w=4u ng=2 l=0.3u
set xm13 [makecell sg13_lv_pmos w 2 l 0.3 nf 2 conn_gates 1 topc 0 {*}$n0]   ;# XM13 w=4u ng=2 l=0.3u
set xm14 [makecell sg13_lv_pmos w 2 l 0.3 nf 2 conn_gates 1 topc 0 {*}$n0]   ;# XM14 w=4u ng=2 l=0.3u
set xm15 [makecell sg13_lv_nmos w 2 l 0.13 nf 2 conn_gates 1 {*}$n0]         ;# XM15 w=8u ng=4 l=0.13u: 2 units of 2 fingers
set xm16 [makecell sg13_lv_nmos w 2 l 0.13 nf 2 conn_gates 1 {*}$n0]         ;# XM16 w=8u ng=4 l=0.13u: 2 units of 2 fingers
set xm17a [makecell sg13_lv_nmos w 2 l 0.3 nf 16 conn_gates 1 botc 0 {*}$n0] ;# XM17 w=64u ng=32 l=0.3u: half in row T1
set xm17b [makecell sg13_lv_nmos w 2 l 0.3 nf 16 conn_gates 1 topc 0 {*}$n0] ;#   and half in row T2
set xm24 [makecell sg13_lv_nmos w 2 l 0.13 nf 2 conn_gates 1 {*}$n0]         ;# XM24 w=8u ng=4 l=0.13u: 2 units of 2 fingers
set xm25 [makecell sg13_lv_nmos w 2 l 0.13 nf 2 conn_gates 1 {*}$n0]         ;# XM25 w=8u ng=4 l=0.13u: 2 units of 2 fingers
set xm26a [makecell sg13_lv_nmos w 2 l 0.3 nf 12 conn_gates 1 botc 0 {*}$n0] ;# XM26 w=48u ng=24 l=0.3u: half in row T1
set xm26b [makecell sg13_lv_nmos w 2 l 0.3 nf 12 conn_gates 1 topc 0 {*}$n0] ;#   and half in row T2
set xm27 [makecell sg13_lv_pmos w 2 l 0.13 nf 2 conn_gates 1 topc 0 {*}$n0]  ;# XM27 w=4u ng=2 l=0.13u
set dum  [makecell sg13_lv_nmos w 2 l 0.13 nf 1 viasrc 0 viadrn 0 viagate 0 {*}$n0] ;# dummy finger, all vss
set r1   [makecell rppd w 0.5 l 18 bar 0 guard 0 doports 0]                  ;# R1 rppd w=0.5u l=18u
set r2   [makecell rppd w 0.5 l 16 bar 0 guard 0 doports 0]                  ;# R2 rppd w=0.5u l=32u: two 16u halves
set r3   [makecell rppd w 1 l 22 bar 0 guard 0 doports 0]                    ;# R3 rppd w=1u l=22u
set rl   [makecell rppd w 1 l 3.1 bar 0 guard 0 doports 0]                   ;# R4 R5 R10 R11 rppd w=1u l=3.1u
set c1   [makecell cap_cmim w 10 l 10]                                       ;# C1 cap_cmim 10x10 um
load $cellname

# ---- drawing procedures (um) ----
source [file join $layout_dir paint.tcl]
proc hstrap {x1 x2 y} {
    if {$x2 - $x1 < 0.75} { set d [expr {(0.75 - ($x2 - $x1))/2.0}]; set x1 [expr {$x1-$d}]; set x2 [expr {$x2+$d}] }
    rect metal3 $x1 [expr {$y-0.1}] $x2 [expr {$y+0.1}]
}
proc vstrap {x y1 y2} { rect metal4 [expr {$x-0.1}] $y1 [expr {$x+0.1}] $y2 }
# M4 jumper from (x, ya) to (x, yb) with via3 at both ends
proc jump {x ya yb} {
    if {$ya > $yb} { lassign [list $ya $yb] yb ya }
    set yt [expr {$yb+0.15}]
    if {$yt - ($ya-0.15) < 0.75} { set yt [expr {$ya-0.15+0.75}] }
    vstrap $x [expr {$ya-0.15}] $yt
    cut via3 $x $ya
    cut via3 $x $yb
}
# M2 over a gate bar of several fingers, half-width h
proc gbar {x h y} { rect metal2 [expr {$x-$h}] [expr {$y-0.145}] [expr {$x+$h}] [expr {$y+0.145}] }
proc gpad {x y} { rect metal2 [expr {$x-0.3}] [expr {$y-0.145}] [expr {$x+0.3}] [expr {$y+0.145}] }
# source/drain column x of finger boundary i of a device centred on x with nf fingers of length l
proc col {x l nf i} { return [expr {$x + ($i - $nf/2.0)*($l+0.38)}] }
proc gate {x l nf i} { return [expr {$x + ($i + 0.5 - $nf/2.0)*($l+0.38)}] }
# M1 from a source column down (or up) to a vss or vdd bar
proc m1drop {x y1 y2} { rect metal1 [expr {$x-0.08}] $y1 [expr {$x+0.08}] $y2 }
proc label_pin {name layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $name c $layer
    port make
}

# ---- floorplan (um) ----
set W 31.0
set Ytop 29.8
set YT1 2.5
set YT2 5.6
set YB1 9.4
set YB2 13.0
set YS 16.8
set YP 21.0
set YL 26.3
set gy 1.22

# ---- rails, rings, bars ----
rect metal1 0 0 $W 1.0
rect psd 0.2 0.2 [expr {$W-0.2}] 0.8
rect psc 0.3 0.3 [expr {$W-0.3}] 0.7
rect metal1 0 0 1.0 18.3
rect psd 0.2 0.2 0.8 18.1
rect psc 0.3 0.3 0.7 18.0
rect metal1 [expr {$W-1.0}] 0 $W 28.4
rect psd [expr {$W-0.8}] 0.2 [expr {$W-0.2}] 28.2
rect psc [expr {$W-0.7}] 0.3 [expr {$W-0.3}] 28.1
# V1: p-tap bar over the tails
rect metal1 0 7.35 23.5 7.95
rect psd 1.2 7.4 23.3 7.9
rect psc 1.3 7.5 23.2 7.8
rect metal1 0 [expr {$Ytop-1.0}] $W $Ytop
# n-well of the PMOS row with its n-tap bar (vdd), tied to the rail
rect nwell 0.9 18.9 15.0 23.65
rect metal1 1.0 22.55 14.8 23.25
rect nsd 1.2 22.6 14.6 23.2
rect nsc 1.3 22.7 14.5 23.1
foreach x {7.0 11.0} { rect metal1 $x 23.25 [expr {$x+0.8}] [expr {$Ytop-0.5}] }

# ---- rows T1 and T2: tails ----
place xm17a $xm17a 7.2 $YT1
place xm26a $xm26a 18.6 $YT1
place xm17b $xm17b 7.2 $YT2
place xm26b $xm26b 18.6 $YT2
foreach {x nf} {7.2 16 18.6 12} {
    for {set i 0} {$i <= $nf} {incr i} {
        set c [col $x 0.3 $nf $i]
        if {$i % 2 == 0} {
            m1drop $c 0.9 [expr {$YT1-0.8}]
            m1drop $c [expr {$YT2+0.8}] 7.45
        } else {
            cut via2 $c [expr {$YT1+0.2}]
            cut via2 $c [expr {$YT2-0.2}]
        }
    }
}
# first_tail (XM17) and second_tail (XM26) straps
foreach y [list [expr {$YT1+0.2}] [expr {$YT2-0.2}]] {
    hstrap 1.35 12.15 $y
    hstrap 15.05 22.15 $y
}
# vbn: the two gate bars joined by M2 links, an M3 track between them
foreach x {3.12 10.6 16.22 20.98} {
    rect metal2 [expr {$x-0.15}] [expr {$YT1+1.12}] [expr {$x+0.15}] [expr {$YT2-1.12}]
    cut via2 $x 4.05
}
hstrap 2.9 21.2 4.05
foreach {x h} {7.2 5.44 18.6 4.08} { gbar $x $h [expr {$YT1+$gy}]; gbar $x $h [expr {$YT2-$gy}] }

# ---- row B1: bias devices on vss ----
place xm1 $xm1 2.4 $YB1
place xm10 $xm10 4.4 $YB1
place xm2 $xm2 6.0 [expr {$YB1+0.5}]
place xm9 $xm9 8.2 $YB1
place xm5 $xm5 10.4 [expr {$YB1+0.75}]
place xm6 $xm6 11.6 [expr {$YB1+0.5}]
place xm7 $xm7 13.2 $YB1
foreach x {1.72 3.08 3.72 5.08 7.18 8.54 12.69 13.71} { m1drop $x 7.9 [expr {$YB1-0.8}] }
foreach x {5.66 11.345} { m1drop $x 7.9 [expr {$YB1+0.3}] }
m1drop 10.145 7.9 [expr {$YB1+0.7}]
gpad 6.0 [expr {$YB1+$gy}]
gpad 10.4 [expr {$YB1+$gy}]
gpad 11.6 [expr {$YB1+$gy}]
set yg [expr {$YB1+$gy}]
foreach {x h} {2.4 0.5 4.4 0.5 8.2 0.83 13.2 0.41} { gbar $x $h $yg }
# gate segments: ib_cmp (XM1 XM10 XM2), vbn (XM9), running_n (XM5 XM6), running (XM7)
hstrap 1.9 6.3 $yg
foreach x {2.06 2.74 4.06 4.74 6.0} { cut via2 $x $yg }
hstrap 7.3 9.65 $yg
foreach x {7.52 8.88} { cut via2 $x $yg }
hstrap 10.1 11.9 $yg
foreach x {10.4 11.6} { cut via2 $x $yg }
hstrap 12.6 13.8 $yg
foreach x {12.945 13.455} { cut via2 $x $yg }
# drains
set yd [expr {$YB1+0.205}]
cut via2 2.4 $yd; hstrap 2.05 2.75 $yd                 ;# XM1 ib_cmp
cut via2 4.4 $yd; hstrap 4.05 4.75 $yd                 ;# XM10 ota_tail
cut via2 6.34 [expr {$YB1+0.615}]; hstrap 5.99 6.69 [expr {$YB1+0.615}]   ;# XM2 running_n
foreach x {7.86 9.22} { cut via2 $x [expr {$YB1-0.41}] }
hstrap 7.35 9.38 [expr {$YB1-0.41}]                     ;# XM9 replica_tail
# XM5 running: its drain has no via1 from the generator (w=0.5u), one is drawn below it
rect metal1 10.55 9.15 10.76 [expr {$YB1+0.8}]
rect via1 10.555 9.3 10.755 9.5
rect metal2 10.555 9.1 10.755 9.82
cut via2 10.655 9.3; hstrap 10.5 11.1 9.3
# XM6 vbn: up to the B1-B2 channel
cut via2 11.855 [expr {$YB1+0.5}]; rect metal3 11.755 [expr {$YB1+0.15}] 11.955 [expr {$YB1+0.9}]
cut via2 13.2 $yd; hstrap 13.05 28.75 $yd              ;# XM7 divider_foot, east to R2
jump 2.4 $yd $yg                                       ;# XM1 diode

# ---- row B2: OTA pair and replica ----
place xm11 $xm11 3.0 $YB2
place xm12 $xm12 5.2 $YB2
place xm8 $xm8 8.2 [expr {$YB2+0.75}]
set yg2 [expr {$YB2+$gy}]
foreach x {3.0 5.2} { gbar $x 0.5 $yg2 }
hstrap 2.2 3.8 $yg2
foreach x {2.66 3.34} { cut via2 $x $yg2 }                ;# XM11 gate: replica
hstrap 4.4 6.0 $yg2
foreach x {4.86 5.54} { cut via2 $x $yg2 }                ;# XM12 gate: swing_reference
gpad 8.2 $yg2
cut via2 8.2 $yg2; hstrap 7.8 8.6 $yg2                   ;# XM8 gate: vdd
hstrap 2.15 6.05 [expr {$YB2-0.41}]
foreach x {2.32 3.68 4.52 5.88} { cut via2 $x [expr {$YB2-0.41}] }   ;# ota_tail
cut via2 3.0 [expr {$YB2+0.205}]; hstrap 2.65 3.55 [expr {$YB2+0.205}]  ;# XM11 ota_mirror
cut via2 5.2 [expr {$YB2+0.205}]; hstrap 5.05 5.75 [expr {$YB2+0.205}]   ;# XM12 vbn
jump 5.6 [expr {$YB2+0.205}] 11.54
hstrap 5.45 9.65 11.54
jump 11.855 [expr {$YB1+0.5}] 11.54
hstrap 9.35 12.0 11.54
set y8 [expr {$YB2+0.05}]
# XM8: no via1 from the generator (w=0.5u); its columns drop on M1 to vias below it
foreach x {7.945 8.455} {
    rect metal1 [expr {$x-0.105}] [expr {$y8-0.2}] [expr {$x+0.105}] [expr {$YB2+0.75}]
    rect via1 [expr {$x-0.1}] [expr {$y8-0.1}] [expr {$x+0.1}] [expr {$y8+0.1}]
    rect metal2 [expr {$x-0.1}] [expr {$y8-0.2}] [expr {$x+0.1}] [expr {$y8+0.52}]
    cut via2 $x $y8
}
hstrap 7.3 8.095 $y8                                      ;# XM8 replica_tail
hstrap 8.305 9.15 $y8                                     ;# XM8 replica

# ---- row S: the two stages ----
set s1 {2.3 3.65 5.25 6.85 8.45 9.8}
set s2 {12.8 14.15 15.75 17.35 18.95 20.3}
foreach {inst cell} {xd1 dum xm15a xm15 xm16a xm16 xm16b xm16 xm15b xm15 xd2 dum} x $s1 { place $inst [set $cell] $x $YS }
foreach {inst cell} {xd3 dum xm24a xm24 xm25a xm25 xm25b xm25 xm24b xm24 xd4 dum} x $s2 { place $inst [set $cell] $x $YS }
foreach x {2.3 9.8 12.8 20.3} { rect metal1 [expr {$x-0.385}] [expr {$YS-1.325}] [expr {$x+0.385}] [expr {$YS+1.325}] }
rect metal1 1.0 [expr {$YS-0.2}] 2.3 [expr {$YS+0.2}]
rect metal1 9.8 [expr {$YS-0.2}] 12.8 [expr {$YS+0.2}]
# the dummies right of each stage reach the p-tap bar V1 through M1 west of the second stage
rect metal1 10.9 12.2 11.2 [expr {$YS+0.2}]
rect metal1 10.9 12.2 20.5 12.5
rect metal1 20.1 7.9 20.5 [expr {$YS-1.0}]
# outputs 1 um apart with the tail strap between: the in-phase output beside its stage's
# positive gate strap (first_p by inp, outp by first_p), the other beside the negative one
set yqp [expr {$YS+0.6}]
set ysr [expr {$YS+0.0}]
set yqn [expr {$YS-0.6}]
set ygt [expr {$YS+$gy}]
set ygb [expr {$YS-$gy}]
# first stage: inp on top (XM15), inn below (XM16)
hstrap 0 9.06 $ygt
foreach x {3.65 8.45} { cut via2 [expr {$x-0.255}] $ygt; cut via2 [expr {$x+0.255}] $ygt }
hstrap 0 7.46 $ygb
foreach x {5.25 6.85} { cut via2 [expr {$x-0.255}] $ygb; cut via2 [expr {$x+0.255}] $ygb }
hstrap 2.45 11.55 $yqn
foreach x {3.65 8.45} { cut via2 $x $yqn }                ;# first_n
hstrap 2.5 10.75 $yqp
foreach x {5.25 6.85} { cut via2 $x $yqp }                ;# first_p
hstrap 1.35 9.11 $ysr
foreach x {3.65 5.25 6.85 8.45} { cut via2 [expr {$x-0.51}] $ysr; cut via2 [expr {$x+0.51}] $ysr }  ;# first_tail
# second stage: first_p on top (XM24), first_n below (XM25)
hstrap 10.45 19.55 $ygt
foreach x {14.15 18.95} { cut via2 [expr {$x-0.255}] $ygt; cut via2 [expr {$x+0.255}] $ygt }
hstrap 11.25 17.95 $ygb
foreach x {15.75 17.35} { cut via2 [expr {$x-0.255}] $ygb; cut via2 [expr {$x+0.255}] $ygb }
hstrap 14.0 $W $yqn
foreach x {14.15 18.95} { cut via2 $x $yqn }              ;# outn
hstrap 15.6 $W $yqp
foreach x {15.75 17.35} { cut via2 $x $yqp }              ;# outp
hstrap 13.49 21.65 $ysr
foreach x {14.15 15.75 17.35 18.95} { cut via2 [expr {$x-0.51}] $ysr; cut via2 [expr {$x+0.51}] $ysr }  ;# second_tail
jump 10.6 $yqp $ygt                                     ;# first_p to XM24
jump 11.4 $yqn $ygb                                     ;# first_n to XM25

# ---- row P: PMOS ----
place xm3 $xm3 3.7 [expr {$YP-$gy+0.305}]
place xm4 $xm4 7.0 [expr {$YP-0.5}]
place xm27 $xm27 8.8 $YP
place xm13 $xm13 10.8 $YP
place xm14 $xm14 12.8 $YP
set ypg [expr {$YP-$gy}]
gbar 8.8 0.41 $ypg
foreach x {10.8 12.8} { gbar $x 0.5 $ypg }
# XM3's gate to vss through the first stage's dummy
rect metal1 2.0 [expr {$YS+1.2}] 2.6 19.55
rect metal1 2.0 19.25 4.0 19.55
rect metal1 3.4 19.25 4.0 [expr {$ypg+0.05}]
# sources up to the n-tap bar
m1drop 1.4 [expr {$YP-$gy+0.3}] 22.65
m1drop 6.745 [expr {$YP-0.5}] 22.65
foreach x {8.29 9.31} { m1drop $x [expr {$YP+0.8}] 22.65 }
gpad 7.0 $ypg
hstrap 6.15 9.45 $ypg
foreach x {7.0 8.545 9.055} { cut via2 $x $ypg }         ;# running_n
hstrap 9.85 13.6 $ypg
foreach x {10.46 11.14 12.46 13.14} { cut via2 $x $ypg }  ;# ota_mirror
# XM3 drain (running_n): M2 up from its contact, M3 stub to the running_n jumper
rect metal1 5.85 [expr {$YP-$gy+0.3}] 6.15 20.45
rect metal2 1.3 [expr {$YP-$gy+0.25}] 1.5 20.75
rect metal2 5.9 [expr {$YP-$gy+0.25}] 6.1 20.75
cut via2 6.0 20.55; hstrap 5.85 6.52 20.55
# XM4 drain (running)
cut via2 7.255 20.5; hstrap 7.1 7.85 20.5
# ota_supply
hstrap 8.19 13.63 [expr {$YP-0.41}]
foreach x {8.8 10.12 11.48 12.12 13.48} { cut via2 $x [expr {$YP-0.41}] }
cut via2 10.8 [expr {$YP+0.205}]; hstrap 9.85 10.95 [expr {$YP+0.205}]   ;# XM13 ota_mirror
cut via2 12.8 [expr {$YP+0.615}]; hstrap 9.35 12.95 [expr {$YP+0.615}]    ;# XM14 vbn

# ---- loads ----
foreach {inst x} {r4 2.6 r5 4.6 r10 14.5 r11 16.5} {
    place $inst $rl $x $YL
    rect metal1 [expr {$x-0.48}] [expr {$YL+1.5}] [expr {$x+0.48}] [expr {$Ytop-0.5}]
    cut via2 $x [expr {$YL-1.83}]
    rect metal3 [expr {$x-0.3}] [expr {$YL-1.98}] [expr {$x+0.3}] [expr {$YL-1.68}]
}
jump 2.6 $yqn [expr {$YL-1.83}]
jump 4.6 $yqp [expr {$YL-1.83}]
jump 14.5 $yqn [expr {$YL-1.83}]
jump 16.5 $yqp [expr {$YL-1.83}]

# ---- long resistors, east ----
set xr3 24.5
set xr1 26.0
set xr2a 27.3
set xr2b 28.6
place r3 $r3 $xr3 [expr {1.5+11+0.43}]
place r1 $r1 $xr1 [expr {1.5+9+0.43}]
place r2a $r2 $xr2a [expr {1.5+8+0.43}]
place r2b $r2 $xr2b [expr {1.5+8+0.43}]
set yh 1.65
rect metal1 [expr {$xr3-0.48}] [expr {1.5+22+0.86-0.3}] [expr {$xr3+0.48}] [expr {$Ytop-0.5}]
rect metal1 [expr {$xr1-0.23}] [expr {1.5+18+0.86-0.3}] [expr {$xr1+0.23}] [expr {$Ytop-0.5}]
rect metal1 [expr {$xr2a-0.23}] [expr {1.5+16+0.86-0.44}] [expr {$xr2b+0.23}] [expr {1.5+16+0.86-0.16}]
rect metal1 [expr {$xr1-0.23}] [expr {$yh-0.14}] [expr {$xr2a+0.23}] [expr {$yh+0.14}]
foreach x [list $xr3 $xr1 $xr2b] {
    cut via2 $x $yh
    rect metal3 [expr {$x-0.3}] [expr {$yh-0.15}] [expr {$x+0.3}] [expr {$yh+0.15}]
}
# the w=0.5u heads get more M2 (area rule)
foreach x [list $xr1 $xr2a $xr2b] {
    rect metal2 [expr {$x-0.18}] [expr {$yh-0.23}] [expr {$x+0.18}] [expr {$yh+0.23}]
}
rect metal2 [expr {$xr1-0.18}] [expr {20.21-0.23}] [expr {$xr1+0.18}] [expr {20.21+0.23}]
foreach x [list $xr2a $xr2b] { rect metal2 [expr {$x-0.18}] [expr {18.21-0.23}] [expr {$x+0.18}] [expr {18.21+0.23}] }
# divider_foot, swing_reference, replica
jump $xr2b $yh $yd
jump $xr1 $yh 14.63
hstrap 5.05 [expr {$xr1+0.15}] 14.63
jump 5.2 14.63 $yg2
jump $xr3 $yh 15.04
hstrap 2.35 [expr {$xr3+0.15}] 15.04
jump 9.0 15.04 $y8
jump 2.5 15.04 $yg2

# ---- M4 jumpers of the bias loop ----
jump 1.5 [expr {$YT1+0.2}] $ysr                         ;# first_tail
cut via3 1.5 [expr {$YT2-0.2}]
jump 21.5 [expr {$YT1+0.2}] $ysr                        ;# second_tail
cut via3 21.5 [expr {$YT2-0.2}]
jump 4.4 $yd [expr {$YB2-0.41}]                         ;# ota_tail
jump 7.5 [expr {$YB1-0.41}] $y8                         ;# replica_tail
# ib_cmp to its south pin
vstrap 5.9 0.1 [expr {$yg+0.15}]
cut via3 5.9 $yg
# vbn trunk: south pin, tail gates, XM9 gate, XM6, XM12, XM14, C1
vstrap 9.5 0.1 [expr {$YP+0.615+0.15}]
foreach y [list 4.05 11.54 $yg [expr {$YP+0.615}]] { cut via3 9.5 $y }
# running_n: XM2 drain, XM5 XM6 gates, XM4 XM27 gates, XM3 drain
vstrap 6.34 [expr {$YB1+0.615-0.15}] 20.7
foreach y [list [expr {$YB1+0.615}] 11.13 $ypg 20.55] { cut via3 6.34 $y }
hstrap 6.15 11.45 11.13
jump 11.3 11.13 $yg
# running: XM5 drain, XM7 gate, XM4 drain
jump 10.655 9.3 11.95
hstrap 10.5 13.35 11.95
vstrap 13.2 [expr {$yg-0.15}] 18.99
foreach y [list $yg 11.95 18.84] { cut via3 13.2 $y }
hstrap 7.55 13.35 18.84
jump 7.7 18.84 20.5
# ota_mirror: XM11 drain to XM13 and XM14
jump 3.2 [expr {$YB2+0.205}] 18.43
hstrap 3.05 10.15 18.43
vstrap 10.0 18.28 [expr {$YP+0.355}]
foreach y [list 18.43 $ypg [expr {$YP+0.205}]] { cut via3 10.0 $y }
# XM8's gate to the n-tap bar (vdd)
vstrap 8.2 [expr {$yg2-0.15}] 23.2
cut via3 8.2 $yg2
rect metal2 7.95 22.55 8.45 23.25
rect metal3 7.95 22.55 8.45 23.25
rect via1 8.1 22.7 8.3 23.1
rect via2 8.1 22.7 8.3 23.1
rect via3 8.1 22.7 8.3 23.1

# ---- C1 over the tails: top plate (vbn) west to the trunk, bottom plate (vss) to the rail ----
place c1 $c1 17.8 7.0
rect metal6 10.0 6.1 13.5 7.9
rect metal5 10.0 5.0 11.6 7.9
rect via5 10.4 6.5 11.4 7.5
rect via4 10.3 5.2 11.3 5.8
rect metal4 9.4 5.0 11.6 6.0
rect metal5 16.0 0.1 19.6 1.6
rect metal4 16.4 0.1 19.2 0.9
rect metal3 16.4 0.1 19.2 0.9
rect metal2 16.4 0.1 19.2 0.9
foreach v {via1 via2 via3 via4} { rect $v 16.5 0.2 19.1 0.8 }

# ---- pins ----
foreach {name x} {ib_cmp 5.9 vbn 9.5} {
    rect metal3 [expr {$x-0.3}] 0.1 [expr {$x+0.3}] 0.9
    cut via3 $x 0.5
}
label_pin vdd metal1 0 [expr {$Ytop-1.0}] $W $Ytop
label_pin vss metal1 0 0 $W 1.0
label_pin inp metal3 0 [expr {$ygt-0.1}] 0.6 [expr {$ygt+0.1}]
label_pin inn metal3 0 [expr {$ygb-0.1}] 0.6 [expr {$ygb+0.1}]
label_pin outp metal3 [expr {$W-0.6}] [expr {$yqp-0.1}] $W [expr {$yqp+0.1}]
label_pin outn metal3 [expr {$W-0.6}] [expr {$yqn-0.1}] $W [expr {$yqn+0.1}]
label_pin ib_cmp metal3 5.6 0.1 6.2 0.9
label_pin vbn metal3 9.2 0.1 9.8 0.9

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
