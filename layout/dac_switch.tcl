# dac_switch: DAC steering pair, dp/dn-to-CMOS converter, AC-coupled clock converter,
# TSPC retiming flop and the dout/dclk output gates, drawn for IHP SG13G2.
#
# One tier, 0.005 um grid, south to north:
#   vss rail (Metal1 + Metal2 over a substrate tap),
#   NMOS row (gates contacted on top, sources on Metal1 straight down to vss),
#   channel of Metal3 tracks, one net a track (NMOS drops on Metal2, PMOS drops on Metal4),
#   three rppd bars above the tracks,
#   PMOS row (gates contacted below, sources on Metal1 straight up to vdd) in one n-well,
#   vdd rail (Metal1 + Metal2 over an n-well tap).
# dp and dn run on Metal5 over the NMOS row. The MIM capacitors sit on Metal5/TopMetal1 over
# the clock converter's rppd bars and PMOS, at the west end.
# Clock converter in a substrate ring and an n-well ring.
# Steering pair XM29/XM30 at the east end, mirrored about its isrc gap, in a substrate guard
# ring; converter pair XM7/XM8 mirrored about its centre line, with the tail XM9, in a
# substrate guard ring; the mirror XM5/XM6 interdigitated above the pair in an n-well ring.
# Sizes: each device's total w, l and ng sit on its own line below (w is the total, the
# drawn finger is w/ng), as in xschem/dac_switch.sch.

# Magic's cells go to build/layout/dac_switch/ (cleared first), the GDS to build/layout/
file delete -force build/layout/dac_switch build/layout/dac_switch.gds
file mkdir build/layout/dac_switch
cd build/layout/dac_switch
drc off
load dac_switch -force
select top cell
snap internal
box 0 0 0 0

# ---------------------------------------------------------------- grid and painting
proc g {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}
proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
# square cut of a via between metal n and n+1 at (x, y), 0.2 um drawn
proc cut {n x y} {
    R via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
# stack of cuts from metal lo to metal hi with 0.22 x 0.66 landing pads between
proc stack {lo hi x y} {
    for {set n $lo} {$n < $hi} {incr n} {
        cut $n $x $y
        if {$n == 1} {
            R m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
        } else {
            R m$n [expr {$x - 0.11}] [expr {$y - 0.33}] [expr {$x + 0.11}] [expr {$y + 0.33}]
        }
        R m[expr {$n + 1}] [expr {$x - 0.11}] [expr {$y - 0.33}] [expr {$x + 0.11}] [expr {$y + 0.33}]
    }
}

# ---------------------------------------------------------------- vertical plan (um)
set YN    1.60                  ;# NMOS diffusion bottom
set Y0    4.95                  ;# first track
set TP    0.51                  ;# track pitch (one finger pitch, see the steering pair)
set NTRK  15                    ;# tracks
set YTOP_TRK [expr {$Y0 + $TP * ($NTRK - 1)}]
set YRES  [expr {$YTOP_TRK + 0.90}]   ;# lowest rppd bar centre
set RPITCH 1.20
set YP    [expr {$YRES + 2 * $RPITCH + 4.0}]  ;# PMOS diffusion top
set YVDD0 [expr {$YP + 0.50}]
set YVDD1 [expr {$YP + 1.50}]
set trkw  0.22                  ;# track and drop width

proc tracky {net} {
    global trk Y0 TP ytrk
    if {[info exists ytrk($net)]} {return $ytrk($net)}
    if {[info exists ::env(DAC_SPANS)]} {return $Y0}
    if {![info exists trk($net)]} {error "no track for $net"}
    return [expr {$Y0 + $TP * $trk($net)}]
}
proc drop {net x {kind n}} {
    global span kinds
    lappend span($net) $x
    lappend kinds($net) $kind
}
set supplies {vdd vss}

# ---------------------------------------------------------------- tracks (hand assigned)
# `DAC_SPANS=1 magic ... layout/dac_switch.tcl` prints each net's span along the cell (and
# its PMOS and NMOS drops), from which this table was chosen; nets that share a track must
# not overlap (checked below).
# ckp and ckn take the top tracks at the west end; ib_sw and clock_bias (bias lines) lie beside
# no clocked net (clock_b beside clock_bias coupled 5 fF into it)
array set trk {
    clock_gate_n 0  sample 0  dout 0
    clock_coupled 1  tail_p 1  flop_x 1  sample_mid 1  dclk 1
    ib_sw 3  data_b 3  flop_b_out 3  sample_late 3
    data_n 4  flop_b 4  flop_out 4
    clock_gate_p 5  flop_y 5  sample_three 5
    flop_c 6  sample_two 6
    amp_p 7
    data 8
    clock_supply 9  mirror_p 9  flop_a 9  flop_q 9
    en 10  out_mid 10  clock_mid 10
    clock_bias 11
    enable_n 12  ckp 12
    clock_b 13
    clock_n 14  ckn 14
}
# the steering pair's drains leave east on tracks 1.71 um apart, the same as the distance
# between the two drain strips, so that tp and tn see the same length of metal
set ytrk(tp)   [expr {$Y0 + $TP * 6}]
set ytrk(isrc) [expr {$ytrk(tp) + 0.855}]
set ytrk(tn)   [expr {$ytrk(tp) + 1.71}]

# ---------------------------------------------------------------- devices
# mos TYPE NAME W L NG EVEN ODD GATE TAP [GAP]
#   W, L, NG: the schematic's total width, length and fingers;
#   EVEN/ODD: nets of the even (0, 2, ..) and odd source/drain strips counted from the west,
#   or EVEN the list of every strip's net and ODD "-";
#   TAP: where the gate leaves for its track: S over a supply strip, W or E beside the device;
#   GAP: diffusion to diffusion from the previous device in the row (0.8 um).
set xN 4.0
set xP 4.0
set m4cols {}
set devices {}
proc mos {type name w l ng even odd gate tap {gap 0.8}} {
    global xN xP YN YP devices
    set wf [expr {double($w) / $ng}]
    set pitch [expr {$l + 0.38}]
    set diffw [expr {$ng * $pitch + 0.30}]
    if {$tap eq "W"} {set gap [expr {$gap + 0.6}]}
    if {$type eq "n"} {set x0 [expr {$xN + $gap}]} else {set x0 [expr {$xP + $gap}]}
    set xc [expr {$x0 + $diffw / 2.0}]
    set cell [expr {$type eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
    box 0 0 0 0
    if {$type eq "n"} {
        magic::gencell $cell $name w [g $wf] l $l nf $ng guard 0 topc 1 botc 0 \
            conn_gates [expr {$ng > 1}] viasrc 0 viadrn 0 viagate 0
        select cell $name
        set bb [select bbox]
        set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
        set cy [expr {[lindex $bb 1] + 0.18}]
        move e [g [expr {$xc - $cx}]]um
        move n [g [expr {$YN - $cy}]]um
    } else {
        magic::gencell $cell $name w [g $wf] l $l nf $ng guard 0 topc 0 botc 1 \
            conn_gates [expr {$ng > 1}] viasrc 0 viadrn 0 viagate 0
        select cell $name
        set bb [select bbox]
        set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
        set cy [expr {[lindex $bb 3] - 0.31}]
        move e [g [expr {$xc - $cx}]]um
        move n [g [expr {$YP - $cy}]]um
    }
    select clear
    wire_mos $type $xc $wf $pitch $ng $even $odd $gate $tap
    set xr [expr {$x0 + $diffw}]
    if {$tap eq "E"} {set xr [expr {$xr + 0.6}]}
    if {$type eq "n"} {set xN $xr} else {set xP $xr}
    lappend devices $name
}

proc wire_mos {type xc wf pitch ng even odd gate tap} {
    global YN YP supplies
    if {$type eq "n"} {
        # the strip's via at its end nearest the channel
        set ymid [expr {$YN + $wf - 0.2}]
        set ygate [expr {$YN + $wf + 0.22}]
    } else {
        set ymid [expr {$wf >= 0.5 ? $YP - $wf + 0.2 : $YP - 0.05}]
        set ygate [expr {$YP - $wf - 0.22}]
    }
    # EVEN may list every strip's net, west to east, with ODD given as -
    if {$odd eq "-"} {
        set nets $even
    } else {
        set nets {}
        for {set i 0} {$i <= $ng} {incr i} {lappend nets [expr {$i % 2 ? $odd : $even}]}
    }
    set xs {}
    for {set i 0} {$i <= $ng} {incr i} {
        set x [expr {$xc + ($i - $ng / 2.0) * $pitch}]
        lappend xs $x
        set net [lindex $nets $i]
        if {$net in $supplies} {
            if {$type eq "n"} {
                R m1 [expr {$x - 0.13}] 0.5 [expr {$x + 0.13}] [expr {$YN + 0.15}]
            } else {
                R m1 [expr {$x - 0.13}] [expr {$YP - 0.15}] [expr {$x + 0.13}] [expr {$YP + 1.0}]
            }
        } else {
            if {$type eq "p" && $wf < 0.5} {
                # a narrow strip gets enough Metal1 for its via (M1.d)
                R m1 [expr {$x - 0.13}] [expr {$YP - 0.23}] [expr {$x + 0.13}] [expr {$YP + 0.15}]
            }
            dropto $type $net $x $ymid
        }
    }
    # gate tap
    set gx0 [expr {$xc - ($ng - 1) / 2.0 * $pitch}]
    set gx1 [expr {$xc + ($ng - 1) / 2.0 * $pitch}]
    switch $tap {
        W {set tx [expr {[lindex $xs 0] - 0.51}]}
        E {set tx [expr {[lindex $xs end] + 0.51}]}
        S {
            # the supply strip nearest the centre
            set best ""
            for {set i 0} {$i <= $ng} {incr i} {
                set net [lindex $nets $i]
                if {$net in $supplies} {
                    set d [expr {abs($i - $ng / 2.0)}]
                    if {$best eq "" || $d < $bd} {set best $i; set bd $d}
                }
            }
            set tx [lindex $xs $best]
        }
    }
    set a [expr {min($gx0 - 0.08, $tx - 0.15)}]
    set b [expr {max($gx1 + 0.08, $tx + 0.15)}]
    R m1 $a [expr {$ygate - 0.105}] $b [expr {$ygate + 0.105}]
    if {$gate in {dp dn}} {
        gate_m5 $gate $tx $ygate
    } else {
        dropto $type $gate $tx $ygate
    }
}

# dp and dn run on Metal5 over the NMOS row, 2.4 um apart and clear of the track channel
# (0.5 um apart they coupled 11 fF to each other): Metal2 down from
# the gate tap to the net's line, then a stack of cuts up to Metal5
set y5(dp) 1.60
set y5(dn) 4.00
proc gate_m5 {net x ygate} {
    global y5 m5x
    cut 1 $x $ygate
    R m2 [expr {$x - 0.11}] [expr {$y5($net) - 0.33}] [expr {$x + 0.11}] [expr {$ygate + 0.15}]
    stack 2 5 $x $y5($net)
    lappend m5x($net) $x
}

# a drop from (x, y) on the device to the net's track: Metal2 up from an NMOS,
# Metal4 down from a PMOS, with the cut onto the Metal3 track
proc dropto {type net x y} {
    global trkw
    set yt [tracky $net]
    set h [expr {$trkw / 2.0}]
    if {$type eq "n"} {
        cut 1 $x $y
        R m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
        R m2 [expr {$x - $h}] [expr {$y - 0.15}] [expr {$x + $h}] [expr {$yt + 0.15}]
        cut 2 $x $yt
    } else {
        stack 1 3 $x $y
        cut 3 $x $y
        lappend ::m4cols $x
        R m4 [expr {$x - $h}] [expr {$y + 0.15}] [expr {$x + $h}] [expr {$yt - 0.15}]
        cut 3 $x $yt
    }
    drop $net $x $type
}

proc sync {} {
    global xN xP
    set m [expr {max($xN, $xP)}]
    set xN $m; set xP $m
}
proc skip {d} {
    global xN xP
    set xN [expr {$xN + $d}]; set xP [expr {$xP + $d}]
}

# The PMOS and NMOS rows advance on their own; `sync` lines them up where a ring or the
# steering pair needs it.
# clock converter: M72/M70 bias diode and its switch, M68/M69 push-pull, M74 header,
# M36/M37 self-biased inverter, M38/M39 buffer to sample; its AC-coupled gates in a
# substrate ring and an n-well ring of their own
set ringD0 3.9
set xN [expr {$ringD0 + 0.3}]
set xP [expr {$ringD0 + 0.3}]
mos p XM72 0.5  0.13 1 vdd clock_bias en S
mos p XM70 4    0.13 2 vdd clock_bias clock_bias S
mos p XM68 8    0.13 4 vdd clock_b clock_gate_p S
mos p XM74 16   0.13 8 vdd clock_supply enable_n S
mos p XM36 8    0.13 4 clock_supply clock_n clock_coupled E
mos p XM38 8    0.13 4 vdd sample clock_n S
mos n XM71 16   0.3  8 vss clock_bias ib_sw S
mos n XM69 4    0.13 2 vss clock_b clock_gate_n S
mos n XM73 0.5  0.13 1 vss clock_b enable_n S
mos n XM37 4    0.13 2 vss clock_n clock_coupled S
mos n XM75 0.5  0.13 1 vss clock_n enable_n S
mos n XM39 4    0.13 2 vss sample clock_n S
set ringDn [expr {$xN + 0.9}]
set ringDp [expr {$xP + 0.9}]
set xN [expr {$ringDn + 0.4}]
set xP [expr {$ringDp + 0.4}]
# enable inverter and the ib_sw mirror
mos p XM1  1    0.13 1 vdd enable_n en S
mos n XM2  0.5  0.13 1 vss enable_n en S
mos n XM4  1    0.13 1 vss ib_sw enable_n S
mos n XM3  2    0.3  1 vss ib_sw ib_sw S
mos n XM40 2    0.3  1 vss mirror_p ib_sw S
# converter: XM9 tail (20 units), XM7/XM8 pair mirrored about their centre line, in a
# substrate ring; above it the mirror XM5/XM6 in an n-well ring
skip 0.4
set ringA0 $xN
set xN [expr {$xN + 0.9}]
mos n XM9  40   0.3  20 vss tail_p ib_sw S
# a tap column between the tail and the pair, so that XM7 and XM8 each stand 1.4 um from
# a substrate tap on the outside
set xsep [expr {$xN + 0.6}]
set xN [expr {$xsep + 0.3}]
mos n XM7  4    0.13 2 tail_p mirror_p dn W
set xmid [expr {$xN + 0.4}]
mos n XM8  4    0.13 2 tail_p amp_p dp E
set xN [expr {$xN + 1.1}]
set ringA1 $xN
set xN [expr {$xN + 0.4}]
# XM5 (A, mirror_p) and XM6 (B, amp_p), w 12u ng 6 each, as one interdigitated row of 12
# fingers sharing the vdd strips: drains A B B A A B, gates on mirror_p
set m56w [expr {12 * 0.51 + 0.30}]
set ringC0 [expr {max($xP + 8.3, $xmid - $m56w / 2.0 - 1.5)}]
# level restorer and buffers to data, PMOS half, just west of the mirror's ring
set xP [expr {$ringC0 - 8.3}]
mos p XM20 1    0.13 1 vdd amp_p en S
mos p XM23 2    0.13 1 vdd data_b amp_p S
mos p XM32 2    0.13 1 vdd data_n data_b S
mos p XM34 6    0.13 3 vdd data data_n S
set xP [expr {$ringC0 + 0.7}]
mos p XM5_XM6 24 0.13 12 {vdd mirror_p vdd amp_p vdd amp_p vdd mirror_p vdd mirror_p vdd amp_p vdd} - mirror_p S
set ringC1 [expr {$xP + 0.7}]
set xP $ringC1
mos n XM24 1    0.13 1 vss data_b amp_p S
mos n XM33 1    0.13 1 vss data_n data_b S
mos n XM35 3    0.13 2 vss data data_n S
# TSPC retiming flop and its output buffer
mos p XM42 2    0.13 1 vdd flop_a data S
mos p XM43 2    0.13 1 flop_a flop_x sample E
mos p XM45 2    0.13 1 vdd flop_y sample S
mos p XM48 4    0.13 2 vdd flop_q flop_y S
mos p XM51 0.3  0.13 1 vdd flop_q en S
mos p XM76 2    0.13 1 vdd flop_b_out flop_q S
mos p XM78 8    0.13 4 vdd flop_out flop_b_out S
mos n XM44 1    0.13 1 vss flop_x data S
mos n XM47 4    0.13 2 vss flop_b sample S
mos n XM46 4    0.13 2 flop_b flop_y flop_x E
mos n XM50 2    0.13 1 vss flop_c flop_y S
mos n XM49 2    0.13 1 flop_c flop_q sample E
mos n XM77 1    0.13 1 vss flop_b_out flop_q S
mos n XM79 2    0.13 1 vss flop_out flop_b_out S
# four inverters that copy the flop's delay for dclk
mos p XM60 2    0.13 1 vdd sample_mid sample S
mos p XM62 2    0.13 1 vdd sample_two sample_mid S
mos p XM64 2    0.13 1 vdd sample_three sample_two S
mos p XM66 4    0.13 2 vdd sample_late sample_three S
mos n XM61 1    0.13 1 vss sample_mid sample S
mos n XM63 1    0.13 1 vss sample_two sample_mid S
mos n XM65 1    0.13 1 vss sample_three sample_two S
mos n XM67 2    0.13 1 vss sample_late sample_three S
# matched output gates, low in power-down
mos p XM52 12   0.13 6 vdd out_mid enable_n S
mos p XM53 12   0.13 6 out_mid dout flop_out E
mos p XM56 12   0.13 6 vdd clock_mid enable_n S
mos p XM57 12   0.13 6 clock_mid dclk sample_late E
mos n XM54 2    0.13 1 vss dout flop_out S
mos n XM55 2    0.13 1 vss dout enable_n S
mos n XM58 2    0.13 1 vss dclk sample_late S
mos n XM59 2    0.13 1 vss dclk enable_n S
# steering pair: tp | dp | isrc  isrc | dn | tn, mirrored about the isrc gap, in its own
# ring 1.4 um from either device, east of every other device so that no other net's drop
# crosses tp, isrc or tn
sync
set xN [expr {$xN + 0.4}]
set ringB0 $xN
set xN [expr {$xN + 0.3}]
mos n XM29 2    0.13 1 tp isrc dp W
mos n XM30 2    0.13 1 isrc tn dn E 0.39
set xN [expr {$xN + 1.1}]
set ringB1 $xN
set W [g [expr {$xN + 0.8}]]

# ---------------------------------------------------------------- rails, wells, rings
R m1  0 0 $W 1.0
R m2  0 0 $W 1.0
R psd 0.3 0.25 [expr {$W - 0.3}] 0.75
R psc 0.4 0.35 [expr {$W - 0.4}] 0.65
R via1 0.3 0.4 [expr {$W - 0.3}] 0.6
R m1  0 $YVDD0 $W $YVDD1
R m2  0 $YVDD0 $W $YVDD1
R nwell 0 [expr {$YP - 3.13}] $W $YVDD1
R nsd 0.3 [expr {$YP + 0.75}] [expr {$W - 0.3}] [expr {$YP + 1.25}]
R nsc 0.4 [expr {$YP + 0.85}] [expr {$W - 0.4}] [expr {$YP + 1.15}]
R via1 0.3 [expr {$YVDD0 + 0.4}] [expr {$W - 0.3}] [expr {$YVDD1 - 0.4}]

# substrate ring: the vss rail's tap closes it at the bottom
proc ringN {x0 x1} {
    foreach {a b c d} [list $x0 0.25 [expr {$x0 + 0.3}] 4.45 \
                            [expr {$x1 - 0.3}] 0.25 $x1 4.45 \
                            $x0 4.15 $x1 4.45] {
        R psd $a $b $c $d
        R m1  $a $b $c $d
    }
    R psc [expr {$x0 + 0.07}] 0.9 [expr {$x0 + 0.23}] 4.38
    R psc [expr {$x1 - 0.23}] 0.9 [expr {$x1 - 0.07}] 4.38
    R psc [expr {$x0 + 0.5}] 4.22 [expr {$x1 - 0.5}] 4.38
}
# n-well ring: the vdd rail's tap closes it at the top
proc ringP {x0 x1} {
    global YP
    set yb [expr {$YP - 2.82}]
    set yt [expr {$YP + 1.25}]
    foreach {a b c d} [list $x0 $yb [expr {$x0 + 0.3}] $yt \
                            [expr {$x1 - 0.3}] $yb $x1 $yt \
                            $x0 $yb $x1 [expr {$yb + 0.3}]] {
        R nsd $a $b $c $d
        R m1  $a $b $c $d
    }
    R nsc [expr {$x0 + 0.07}] [expr {$yb + 0.07}] [expr {$x0 + 0.23}] [expr {$YP + 0.6}]
    R nsc [expr {$x1 - 0.23}] [expr {$yb + 0.07}] [expr {$x1 - 0.07}] [expr {$YP + 0.6}]
    R nsc [expr {$x0 + 0.5}] [expr {$yb + 0.07}] [expr {$x1 - 0.5}] [expr {$yb + 0.23}]
}
ringN $ringA0 $ringA1
foreach {a b c d} [list $xsep 0.25 [expr {$xsep + 0.3}] 4.45] {
    R psd $a $b $c $d
    R m1  $a $b $c $d
    R psc [expr {$a + 0.07}] 0.9 [expr {$c - 0.07}] 4.38
}
ringP $ringC0 $ringC1
ringN $ringD0 $ringDn
ringP $ringD0 $ringDp
ringN $ringB0 $ringB1

# ---------------------------------------------------------------- rppd bars above the tracks
# bar 0 (CntB.h1); west heads at the west edge, east heads on the top three tracks
set resistors {
    R1 0 0.6 clock_gate_n clock_b
    R2 1 1.2 clock_gate_p clock_bias
    R3 2 1.8 clock_coupled clock_n
}
foreach {name row xw netw nete} $resistors {
    box 0 0 0 0
    magic::gencell sg13g2::rppd X$name w 0.5 l 38 bar 0 guard 0   ;# 20 kohm, w 0.5 l 38
    select cell X$name
    rotate 90
    set bb [select bbox]
    set yr [expr {$YRES + $row * $RPITCH}]
    move e [g [expr {$xw - 0.15 - [lindex $bb 0]}]]um
    move n [g [expr {$yr - ([lindex $bb 1] + [lindex $bb 3]) / 2.0}]]um
    set bb [select bbox]
    select clear
    set xe [expr {[lindex $bb 2] - 0.15}]
    foreach {x net} [list $xw $netw $xe $nete] {
        set yt [tracky $net]
        R m2 [expr {$x - 0.11}] [expr {$yt - 0.15}] [expr {$x + 0.11}] [expr {$yr + 0.15}]
        cut 2 $x $yt
        drop $net $x
    }
}

# ---------------------------------------------------------------- MIM capacitors over the clock converter
# Plates (Metal5) and top plates (TopMetal1) in a row over the rppd bars and the PMOS row,
# west to east XC4 XC1 XC2 XC3. Each plate reaches its track through a Metal5 tab below
# the plate (Via4 stays 0.81 um from the MIM, MIM.i) and a Metal4 column; each top plate
# through a TopMetal1 tab down to a TopVia1 island below the plates. The columns sit
# between the PMOS drops (Metal4).
proc cap {name w cx cy} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $w l $w
    select cell $name
    set bb [select bbox]
    move e [g [expr {$cx - ([lindex $bb 0] + [lindex $bb 2]) / 2.0}]]um
    move n [g [expr {$cy - ([lindex $bb 1] + [lindex $bb 3]) / 2.0}]]um
    select clear
}
# x is 0.5 um from every Metal4 column so far
proc colfree {x} {
    foreach c $::m4cols {if {abs($c - $x) < 0.5} {return 0}}
    return 1
}
# the nearest free x east of x0, taken
proc freecol {x0} {
    set x $x0
    while {![colfree $x]} {set x [expr {$x + 0.05}]}
    lappend ::m4cols $x
    return $x
}
# the free x nearest x0 on either side, taken: for a tab that must stay under its plate
proc nearcol {x0} {
    for {set k 0} {$k < 200} {incr k} {
        foreach x [list [expr {$x0 + 0.05 * $k}] [expr {$x0 - 0.05 * $k}]] {
            if {[colfree $x]} {lappend ::m4cols $x; return $x}
        }
    }
    error "no free Metal4 column within 10 um of $x0"
}
# Via4 at (x, y) on Metal5, Metal4 down to the net's track, Via3
proc m4down {net x y} {
    set yt [tracky $net]
    cut 4 $x $y
    R m5 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    R m4 [expr {$x - 0.11}] [expr {min($y, $yt) - 0.33}] [expr {$x + 0.11}] [expr {max($y, $yt) + 0.33}]
    cut 3 $x $yt
    drop $net $x
}
set ycap 16.40
set ypl  [expr {$ycap - 3.85}]     ;# plate bottom of the 6.5 um caps
set ytab [expr {$ypl - 0.75}]      ;# Via4 of the plate tabs
set yisl [expr {$ypl - 1.60}]      ;# TopVia1 islands
proc plate_tab {net x} {
    global ypl ytab
    set x [nearcol $x]
    R m5 [expr {$x - 0.15}] [expr {$ytab - 0.15}] [expr {$x + 0.15}] $ypl
    m4down $net $x $ytab
}
proc top_tab {net x ytop} {
    global yisl
    set x [freecol $x]
    R via5 [expr {$x - 0.32}] [expr {$yisl - 0.32}] [expr {$x + 0.32}] [expr {$yisl + 0.32}]
    R m5 [expr {$x - 0.42}] [expr {$yisl - 0.42}] [expr {$x + 0.42}] [expr {$yisl + 0.42}]
    R m6 [expr {$x - 0.82}] [expr {$yisl - 0.82}] [expr {$x + 0.82}] $ytop
    m4down $net $x $yisl
}
set c4x 2.05
set c1x 7.95
set c2x 15.95
set c3x 23.95
cap XC4 2.3 $c4x $ycap    ;# balances ckp, ckp to vss
cap XC1 6.5 $c1x $ycap    ;# 63 fF, ckn to clock_gate_n
cap XC2 6.5 $c2x $ycap    ;# 63 fF, ckn to clock_gate_p
cap XC3 6.5 $c3x $ycap    ;# 63 fF, clock_b to clock_coupled
# top plates: XC1 and XC2 share one TopMetal1 plate (ckn)
R m6 [expr {$c1x - 3.05}] [expr {$ycap - 3.05}] [expr {$c2x + 3.05}] [expr {$ycap + 3.05}]
top_tab ckp $c4x [expr {$ycap - 0.5}]
top_tab ckn [expr {$c1x - 2.0}] [expr {$ycap - 2.5}]
top_tab clock_b $c3x [expr {$ycap - 2.5}]
# bottom plates
plate_tab clock_gate_n [expr {$c1x + 2.0}]
plate_tab clock_gate_p [expr {$c2x + 2.0}]
plate_tab clock_coupled [expr {$c3x + 2.0}]
# XC4's plate to the vss rail down its own column, east of the west pins
set x [freecol 3.30]
R m5 [expr {$x - 0.15}] [expr {$ycap - 2.5}] [expr {$x + 0.15}] [expr {$ycap - 1.6}]
cut 4 $x [expr {$ycap - 2.35}]
R m4 [expr {$x - 0.11}] 0.35 [expr {$x + 0.11}] [expr {$ycap - 2.2}]
stack 2 3 $x 0.5
cut 3 $x 0.5

# ---------------------------------------------------------------- tracks and pins
set west {en ib_sw dp dn ckp ckn}
set east {isrc tp tn dout dclk}
foreach net [lsort [array names span]] {
    set xs [lsort -real $span($net)]
    set a [expr {[lindex $xs 0] - 0.2}]
    set b [expr {[lindex $xs end] + 0.2}]
    if {$net in $west} {set a 0}
    if {$net in $east} {set b $W}
    set hw 0.11   ;# tp, isrc and tn too: they carry at most 0.22 mA
    set y [tracky $net]
    R m3 $a [expr {$y - $hw}] $b [expr {$y + $hw}]
    set used($net) [list $a $b $y]
}
if {[info exists ::env(DAC_SPANS)]} {
    foreach net [lsort [array names span]] {
        set xs [lsort -real $span($net)]
        puts "SPAN $net [g [lindex $xs 0]] [g [lindex $xs end]] [llength [lsearch -all $kinds($net) p]] [llength [lsearch -all $kinds($net) n]]"
    }
    quit -noprompt
}
# check that nets sharing a track do not overlap
foreach n1 [array names used] {
    foreach n2 [array names used] {
        if {$n1 >= $n2} continue
        lassign $used($n1) a1 b1 y1
        lassign $used($n2) a2 b2 y2
        if {abs($y1 - $y2) < 0.45 && $a1 < $b2 + 0.3 && $a2 < $b1 + 0.3} {
            error "nets $n1 and $n2 overlap on one track"
        }
    }
}

# dp and dn: Metal5 lines from the west edge to the last gate, pins on a Metal3 stub
foreach net {dp dn} xs {0.5 1.1} {
    set y $y5($net)
    set xe [lindex [lsort -real $m5x($net)] end]
    R m5 0 [expr {$y - 0.11}] [expr {$xe + 0.11}] [expr {$y + 0.11}]
    R m3 0 [expr {$y - 0.11}] [expr {$xs + 0.2}] [expr {$y + 0.11}]
    stack 3 5 $xs $y
}

proc pin {name layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
    select area label
    port make
    select clear
}
pin vdd m2 0 $YVDD0 1.0 $YVDD1
pin vss m2 0 0 1.0 1.0
# in the schematic's port order, on Metal3 at the edge
foreach net {en ib_sw dp dn ckp ckn isrc tp tn dout dclk} {
    set y [expr {$net in {dp dn} ? $y5($net) : [tracky $net]}]
    if {$net in $west} {set x1 0; set x2 0.4} else {set x1 [expr {$W - 0.4}]; set x2 $W}
    set hw 0.11
    pin $net m3 $x1 [expr {$y - $hw}] $x2 [expr {$y + $hw}]
}

puts "dac_switch: [llength $devices] transistors, W $W um, H [g $YVDD1] um"
select top cell
writeall force
gds write ../dac_switch.gds
drc on
drc catchup
drc check
drc catchup
set why [drc listall why]
foreach {rule boxes} $why {puts "DRC [llength $boxes] $rule  [lrange $boxes 0 2]"}
quit -noprompt
