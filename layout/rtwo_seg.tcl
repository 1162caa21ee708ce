# SIZES
# Finger width is the schematic's w over its ng, since the kit's generators take w per finger.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# bank
set bank(units) {1 2 4 8}                ;# units per bit
set bank(cap) {2.83 2.75 2.75 2.75}      ;# unit plate side per bit
set bank(sw_w) {15.2 14.4 14.4 14.4}      ;# unit switch w per bit
set bank(sw_nf) 4
set bank(res_l) 8.0
set bank(res_w) 0.5
set bank(drv_wp) 1.0
set bank(drv_wn) 0.5
set bank(pitch) 4.2
set bank(x0) 9.0

# amplifier
set amp(wn) 24.0
set amp(nfn) 12
set amp(wp) 24.0
set amp(nfp) 8
set amp(cc) 10.0                          ;# PMOS gate coupling
set amp(rb_l) 1.0
set amp(rb_w) 0.5
set amp(bias_wn) 2.52
set amp(bias_nfn) 4
set amp(bias_wp) 3.0
set amp(bias_nfp) 3
set amp(cb) 6.0                           ;# bias decoupling
set amp(x) 9.0
set amp(lanes) 4                          ;# PMOS drain fingers between output lanes

# tap buffer
set buf(cin) 8.0
set buf(res_w) 0.5
set buf(rn_l) 3.5                         ;# vbn to the NMOS gate
set buf(rp1_l) 5.0                        ;# replica to the PMOS gate
set buf(rp2_l) 9.5                        ;# output to the PMOS gate
set buf(wn) 7.2
set buf(nfn) 8
set buf(wp) 17.2
set buf(lp) 0.14                          ;# 0.13 um spread the taps' phase
set buf(nfp) 8
set buf(rep_wn) 0.36
set buf(rep_ln) 0.78                      ;# its offset sets the PMOS bias
set buf(rep_wp) 0.26
set buf(x) 10.0

# decap
set decap(side) 20.0
set decap(x) 12.0

# supply straps
set strap(vbuf) 70.5                       ;# buffers only, so that the dummies can go unpowered
set strap(vddr) 74.0
set strap(vss) 77.0
set strap(width) 2.0

# GEOMETRY HELPERS

set side 1

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# x taken from the centre line, mirrored onto the current side
proc sx {x} {
    global side
    return [expr {$side * $x}]
}

proc mrect {layer x1 y1 x2 y2} {
    rect $layer [sx $x1] $y1 [sx $x2] $y2
}

# Magic places cuts on a fixed grid and silently drops a cut whose area is too tight to
# reach a grid point, so every via area is drawn wider than one cut.
proc via {cut x y} {
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3 via4 metal4} $cut]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4 via4 metal5} $cut]
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $cut [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc stack {x y from to} {
    set cuts {via1 via2 via3 via4}
    foreach cut [lrange $cuts [expr {$from - 1}] [expr {$to - 2}]] {
        via $cut $x $y
    }
}

# TopVia1 from a Metal5 island up to TopMetal1
proc topvia {x y} {
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}

proc label_port {name layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
}

# DEVICES
# A MOS device is placed by the centre of its diffusion. Gates are joined at the bottom,
# drains rise on Metal2 to a bar and sources on Metal1 into a tap rail. In the RF rows the
# bar sits just above the diffusion, with the sources passing under it, to keep the drain
# Metal2 short. Drains take the even strips, or the odd (inner) ones where the drain
# capacitance matters.

proc mos {type name x y wf nf {inner 0} {l 0.13}} {
    global side
    set cover [expr {$wf >= 1.5 ? -40 : 100}]
    set vias [expr {$inner ? "viasrc $cover viadrn 0" : "viasrc 0 viadrn $cover"}]
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $wf l $l nf $nf guard 0 topc 0 botc 1 \
        conn_gates 1 viagate 0 {*}$vias
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dy [expr {$type eq "sg13_lv_nmos" ? 0.095 : 0.03}]
    move to [snap [expr {$x - ($x2 - $x1) / 2.0}]] [snap [expr {$y - ($y2 - $y1) / 2.0 - $dy}]]
    if {$side < 0} {
        select cell $name
        sideways
    }
}

# finger pitch of the kit's generator: the gate and one contacted strip
proc pitch {{l 0.13}} {
    return [expr {$l + 0.38}]
}

proc strip {x nf i {l 0.13}} {
    global side
    return [expr {$x + $side * ($i - $nf / 2.0) * [pitch $l]}]
}

# drains up to a Metal2 bar at ybar. Wide fingers carry Metal2 only on their upper part,
# because Metal2 along the whole finger adds plate capacitance to the bank.
proc drains {x y wf nf ybar {inner 0} {l 0.13}} {
    for {set i $inner} {$i <= $nf} {incr i 2} {
        set xs [strip $x $nf $i $l]
        set bottom [expr {max($y, $y + $wf / 2.0 - 0.3)}]
        rect metal2 [expr {$xs - 0.1}] $bottom [expr {$xs + 0.1}] [expr {$ybar + 0.4}]
    }
    set first [strip $x $nf $inner $l]
    set last [strip $x $nf [expr {$nf - ($nf + $inner) % 2}] $l]
    rect metal2 [expr {$first - 0.1 * $::side}] $ybar [expr {$last + 0.1 * $::side}] [expr {$ybar + 0.4}]
}

# sources up into the tap rail at ytap
proc sources {x y wf nf ytap {inner 0} {l 0.13}} {
    for {set i [expr {1 - $inner}]} {$i <= $nf} {incr i 2} {
        set xs [strip $x $nf $i $l]
        rect metal1 [expr {$xs - 0.13}] $y [expr {$xs + 0.13}] [expr {$ytap + 0.25}]
    }
}

# gate via below finger k, far enough down to clear the drain Metal2; returns its centre.
# Below a narrow finger the contacts' Metal1 overhangs the diffusion, so the pad keeps 0.31
# from the finger's centre.
proc gate {x y wf nf {k 0} {l 0.13}} {
    set xg [strip $x $nf [expr {$k + 0.5}] $l]
    set top [expr {$y - max($wf / 2.0 + 0.14, 0.31)}]
    rect metal1 [expr {$xg - 0.2}] [expr {$top - 0.6}] [expr {$xg + 0.2}] $top
    set yg [expr {$top - 0.4}]
    via via1 $xg $yg
    return [list $xg $yg]
}

# Metal1 on the drain of a one-finger device too narrow for the minimum Metal1 area
proc narrow {x y {l 0.13}} {
    set xs [strip $x 1 0 $l]
    rect metal1 [expr {$xs - 0.13}] [expr {$y - 0.1}] [expr {$xs + 0.13}] [expr {$y + 0.35}]
}

# gate vias every few fingers, each dropped on Metal2 to a bus at ybus
proc gates {x y wf nf every ybus {l 0.13}} {
    for {set k 0} {$k < $nf} {incr k $every} {
        lassign [gate $x $y $wf $nf $k $l] xg yg
        rect metal2 [expr {$xg - 0.13}] $ybus [expr {$xg + 0.13}] $yg
    }
}

# tap rail 0.5 um high, its Metal1 stretched from xm1 to xm2
proc tap {kind x1 x2 y {xm1 ""} {xm2 ""}} {
    set diff [dict get {p psd n nsd} $kind]
    set cont [dict get {p psc n nsc} $kind]
    rect $diff $x1 $y $x2 [expr {$y + 0.5}]
    rect $cont [expr {min($x1, $x2) + 0.07}] [expr {$y + 0.07}] \
        [expr {max($x1, $x2) - 0.07}] [expr {$y + 0.43}]
    if {$xm1 eq ""} {
        set xm1 $x1
        set xm2 $x2
    }
    rect metal1 $xm1 [expr {$y + 0.02}] $xm2 [expr {$y + 0.48}]
}

proc res {type name x y w l} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l bar 0 guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [snap [expr {$x - ($x2 - $x1) / 2.0}]] [snap [expr {$y - ($y2 - $y1) / 2.0}]]
}

proc cap {name x y side_um} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $side_um l $side_um
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [snap [expr {$x - ($x2 - $x1) / 2.0}]] [snap [expr {$y - ($y2 - $y1) / 2.0}]]
}

# BANK
# Both halves are drawn by one proc, mirrored about x = 0. The bit drivers sit on the centre line.

proc bank_drivers {yb} {
    global bank side
    set side 1
    set yn [expr {$yb + 1.2}]
    set yp [expr {$yn + 3.4}]
    set yt [expr {$yp + 2.4}]
    set yplate [expr {$yt + 8 * 0.6}]
    set wn $bank(drv_wn)
    set wp $bank(drv_wp)

    # rails
    set bank(driver_vss) [expr {$yn + $wn / 2.0 + 0.45}]
    set bank(driver_vddr) [expr {$yp + $wp / 2.0 + 0.45}]
    tap p -8.5 8.5 $bank(driver_vss) -$::strap(vss) $::strap(vss)
    tap n -8.5 8.5 $bank(driver_vddr) -$::strap(vddr) $::strap(vddr)
    rect nwell -9.0 [expr {$yp - $wp / 2.0 - 0.31}] 9.0 [expr {$yp + $wp / 2.0 + 1.3}]

    # vplate track above the drive and level tracks, centre only
    rect metal2 -5.0 $yplate 8.0 [expr {$yplate + 0.3}]
    label_port vplate metal2 -0.5 $yplate 0.5 [expr {$yplate + 0.3}]

    for {set bit 0} {$bit < 4} {incr bit} {
        foreach stage {d l} {
            set x [expr {-7.0 + 4.0 * $bit + ($stage eq "l" ? 2.0 : 0.0)}]
            mos sg13_lv_nmos xmn$stage$bit $x $yn $wn 1
            mos sg13_lv_pmos xmp$stage$bit $x $yp $wp 1
            sources $x $yn $wn 1 $bank(driver_vss)
            if {$stage eq "d"} {
                sources $x $yp $wp 1 $bank(driver_vddr)
            } else {
                # level inverter source up to the vplate track, clear of the vddr rail
                set xs [strip $x 1 1]
                set xv [expr {$x + 0.6}]
                rect metal1 [expr {$xs - 0.13}] [expr {$yp - 0.2}] [expr {$xs + 0.27}] [expr {$yp + 0.2}]
                rect via1 [expr {$xs - 0.08}] [expr {$yp - 0.15}] [expr {$xs + 0.22}] [expr {$yp + 0.15}]
                rect metal2 [expr {$xs - 0.13}] [expr {$yp - 0.2}] [expr {$xv + 0.2}] [expr {$yp + 0.2}]
                via via2 $xv $yp
                rect metal3 [expr {$xv - 0.1}] $yp [expr {$xv + 0.1}] [expr {$yplate + 0.15}]
                via via2 $xv [expr {$yplate + 0.15}]
            }

            # output lane from both drains to the track
            set xo [expr {$x - 0.6}]
            set track [expr {$yt + (2 * $bit + ($stage eq "l" ? 1 : 0)) * 0.6}]
            drains $x $yn $wn 1 [expr {$yn + 1.4}]
            drains $x $yp $wp 1 [expr {$yp + 1.6}]
            rect metal2 [expr {$xo - 0.1}] [expr {$yn + 1.4}] [expr {$x - 0.155}] [expr {$yn + 1.8}]
            rect metal2 [expr {$xo - 0.1}] [expr {$yp + 1.6}] [expr {$x - 0.155}] [expr {$yp + 2.0}]
            via via2 $xo [expr {$yn + 1.6}]
            via via2 $xo [expr {$yp + 1.8}]
            via via2 $xo [expr {$track + 0.15}]
            rect metal3 [expr {$xo - 0.1}] [expr {$yn + 1.6}] [expr {$xo + 0.1}] [expr {$track + 0.15}]

            # input lane from gate to gate
            lassign [gate $x $yn $wn 1] xg ygn
            lassign [gate $x $yp $wp 1] xg ygp
            via via2 $xg $ygn
            via via2 $xg $ygp
            if {$stage eq "d"} {
                rect metal3 [expr {$xg - 0.1}] $ygn [expr {$xg + 0.1}] $ygp
                rect metal2 [expr {$xg - 0.2}] $yb [expr {$xg + 0.2}] $ygn
                label_port b$bit metal2 [expr {$xg - 0.2}] $yb [expr {$xg + 0.2}] [expr {$yb + 0.4}]
            } else {
                set drive [expr {$yt + 2 * $bit * 0.6 + 0.15}]
                via via2 $xg $drive
                rect metal3 [expr {$xg - 0.1}] $ygn [expr {$xg + 0.1}] $drive
            }
        }
    }
    return $yt
}

proc bank_half {yt} {
    global bank side
    set nunit 0
    foreach n $bank(units) { incr nunit $n }
    set xend [expr {$bank(x0) + $nunit * $bank(pitch) + 1.0}]

    # tracks: drive0 level0 drive1 level1 ...
    for {set k 0} {$k < 8} {incr k} {
        set y [expr {$yt + $k * 0.6}]
        mrect metal2 0 $y $xend [expr {$y + 0.3}]
    }

    set yrb [expr {$yt + 8 * 0.6 + 0.8}]
    set yres [expr {$yrb + $bank(res_l) / 2.0 + 0.28}]
    set yrt [expr {$yrb + $bank(res_l) + 0.56}]
    set ygb [expr {$yrt + 0.8}]
    set ysb [expr {$ygb + 0.3 + 0.6 + 0.54}]
    set wmax 0
    foreach w $bank(sw_w) { set wmax [expr {max($wmax, $w / $bank(sw_nf))}] }
    set ydb [expr {$ysb + $wmax + 0.1}]
    set ytap [expr {$ydb + 0.7}]
    set ::bank(ytap) $ytap
    set ymim [expr {$ytap + 0.5 + 0.81 + 0.2}]

    set unit 0
    set tag [expr {$side > 0 ? "n" : "p"}]
    for {set bit 0} {$bit < 4} {incr bit} {
        set n [lindex $bank(units) $bit]
        set size [lindex $bank(cap) $bit]
        set nf $bank(sw_nf)
        set wf [snap [expr {[lindex $bank(sw_w) $bit] / $nf}]]
        set xfirst [expr {$bank(x0) + ($unit + 0.5) * $bank(pitch)}]
        # A plate larger than the last bit's sits toward the centre line by half the difference,
        # so that its bottom plate keeps the 0.25 um gap of the others to the next bit's
        # (M5.e asks 0.24 um beside a line wider than 0.39 um over a run of more than 1 um).
        set dxcap [expr {($size - [lindex $bank(cap) end]) / 2.0}]

        # bias resistors under the first unit
        set xrg [expr {$xfirst - 1.2}]
        set xrb [expr {$xfirst + 0.7}]
        res rhigh xrg$tag$bit [sx $xrg] $yres $bank(res_w) $bank(res_l)
        res rhigh xrb$tag$bit [sx $xrb] $yres $bank(res_w) $bank(res_l)
        set drive [expr {$yt + 2 * $bit * 0.6 + 0.15}]
        set level [expr {$drive + 0.6}]
        via via2 [sx $xrg] $yrb
        via via2 [sx $xrg] $drive
        mrect metal3 [expr {$xrg - 0.1}] $drive [expr {$xrg + 0.1}] $yrb
        via via2 [sx $xrb] $yrb
        via via2 [sx $xrb] $level
        mrect metal3 [expr {$xrb - 0.1}] $level [expr {$xrb + 0.1}] $yrb
        mrect metal2 [expr {$xrg - 0.18}] $yrt [expr {$xrg + 0.18}] [expr {$ygb + 0.3}]
        via via2 [sx $xrb] $yrt
        via via2 [sx $xrb] [expr {$ydb + 0.2}]
        mrect metal3 [expr {$xrb - 0.1}] $yrt [expr {$xrb + 0.1}] [expr {$ydb + 0.2}]

        # units: switch with the plate on its inner strips, plate via stack, capacitor
        for {set k 0} {$k < $n} {incr k} {
            set ux [expr {$bank(x0) + ($unit + 0.5) * $bank(pitch)}]
            set ys [expr {$ysb + $wf / 2.0}]
            mos sg13_lv_nmos xms$tag$unit [sx $ux] $ys $wf $nf 1
            sources [sx $ux] $ys $wf $nf $ytap 1
            drains [sx $ux] $ys $wf $nf $ydb 1
            lassign [gate [sx $ux] $ys $wf $nf] xg yg
            rect metal2 [expr {$xg - 0.13}] $ygb [expr {$xg + 0.13}] $yg
            stack [sx $ux] [expr {$ydb + 0.2}] 2 5
            set ycap [expr {$ymim + $size / 2.0}]
            cap xc$tag$unit [sx [expr {$ux - $dxcap}]] $ycap $size
            mrect metal5 [expr {$ux - 0.2}] [expr {$ydb + 0.2}] [expr {$ux + 0.2}] [expr {$ymim - 0.3}]
            set xlast $ux
            incr unit
        }

        # join the bit's gates, and its plates along their lower edge, clear of the TopMetal1 bus
        mrect metal2 [expr {$xrg - 0.18}] $ygb [expr {[strip $xlast $nf 0.5] + 0.13}] [expr {$ygb + 0.3}]
        mrect metal5 $xfirst [expr {$ymim - 0.6}] $xlast [expr {$ymim - 0.3}]
    }

    # switch sources, line plates
    tap p [sx [expr {$bank(x0) + 0.5}]] [sx [expr {$xend - 0.5}]] $ytap 0 [sx $::strap(vss)]
    set band [expr {max(1.64, [lindex $bank(cap) end])}]
    mrect metal6 [expr {$bank(x0) + 0.5 * $bank(pitch) - 1.0}] $ymim \
        [expr {$xlast + 1.0}] [expr {$ymim + $band}]
    label_port k$tag metal6 [sx [expr {$bank(x0) + 2.0}]] [expr {$ymim + 0.5}] \
        [sx [expr {$bank(x0) + 3.0}]] [expr {$ymim + $band - 0.5}]
    return [expr {$ymim + [lindex $bank(cap) 0] + 0.6}]
}

proc bank {yb} {
    global bank side
    set yt [bank_drivers $yb]
    foreach s {1 -1} {
        set side $s
        set top [bank_half $yt]
    }
    set side 1
    rail_vias $bank(driver_vss) vss
    rail_vias $bank(driver_vddr) vddr
    rail_vias $bank(ytap) vss
    return $top
}

# AMPLIFIER
# Each half is one inverter on its own conductor, mirrored about x = 0. Rows from the bottom:
# bias track, PMOS gate bus, PMOS, NMOS gate bus, NMOS. The bias replica sits on the centre line.

proc amp_half {ya} {
    global amp side
    set tag [expr {$side > 0 ? "n" : "p"}]
    set input [expr {$side > 0 ? "sp" : "sn"}]
    set wn [snap [expr {$amp(wn) / $amp(nfn)}]]
    set wp [snap [expr {$amp(wp) / $amp(nfp)}]]

    # each row is as high as its widest finger, the bias replica's included
    set wnrow [expr {max($wn, [snap [expr {$amp(bias_wn) / $amp(bias_nfn)}]])}]
    set wprow [expr {max($wp, [snap [expr {$amp(bias_wp) / $amp(bias_nfp)}]])}]
    set xn [expr {$amp(x) + 0.3 + $amp(nfn) * 0.255}]
    set xp [expr {$amp(x) + 0.3 + $amp(nfp) * 0.255}]
    set xnend [expr {$xn + $amp(nfn) * 0.255 + 0.3}]
    set xrb [expr {$amp(x) - 1.5}]
    set xisland [expr {$xnend + 1.5}]
    set xcc [expr {$xisland + 1.2 + $amp(cc) / 2.0 + 0.6}]
    set xgs [expr {$xcc - 2.0}]

    # bias resistor from the track to the PMOS gate bus
    set rb_c [expr {$amp(rb_l) / 2.0 + 0.28}]
    res rhigh xrb$tag [sx $xrb] [expr {$ya + 0.15 + $rb_c}] $amp(rb_w) $amp(rb_l)
    set ygb [expr {$ya + 0.15 + 2 * $rb_c - 0.15}]
    mrect metal2 [expr {$xrb - 0.18}] $ygb [expr {$xgs + 0.2}] [expr {$ygb + 0.3}]

    # PMOS
    set yp [expr {$ygb + 0.3 + 0.4 + 0.74 + $wprow / 2.0}]
    set ypdb [expr {$yp + $wprow / 2.0 + 0.1}]
    set yptap [expr {$ypdb + 0.7}]
    mos sg13_lv_pmos xmp$tag [sx $xp] $yp $wp $amp(nfp)
    sources [sx $xp] $yp $wp $amp(nfp) $yptap
    drains [sx $xp] $yp $wp $amp(nfp) $ypdb
    gates [sx $xp] $yp $wp $amp(nfp) 4 $ygb

    # NMOS on the input bus
    set yi [expr {$yptap + 1.0}]
    set yn [expr {$yi + 0.3 + 0.4 + 0.74 + $wnrow / 2.0}]
    set yndb [expr {$yn + $wnrow / 2.0 + 0.1}]
    set yntap [expr {$yndb + 0.7}]
    mos sg13_lv_nmos xmn$tag [sx $xn] $yn $wn $amp(nfn)
    sources [sx $xn] $yn $wn $amp(nfn) $yntap
    drains [sx $xn] $yn $wn $amp(nfn) $yndb
    gates [sx $xn] $yn $wn $amp(nfn) 4 $yi
    mrect metal2 [expr {$amp(x)}] $yi [expr {$xisland + 0.2}] [expr {$yi + 0.3}]
    label_port $input metal2 [sx [expr {$amp(x) + 0.5}]] $yi [sx [expr {$amp(x) + 1.0}]] [expr {$yi + 0.3}]

    # output lanes from the PMOS drains to the NMOS drains
    for {set i 0} {$i <= $amp(nfp)} {incr i [expr {2 * $amp(lanes)}]} {
        set xs [strip [sx $xp] $amp(nfp) $i]
        via via2 $xs [expr {$ypdb + 0.2}]
        via via2 $xs [expr {$yndb + 0.2}]
        rect metal3 [expr {$xs - 0.1}] [expr {$ypdb + 0.2}] [expr {$xs + 0.1}] [expr {$yndb + 0.2}]
    }
    label_port a$tag metal2 [sx $xn] $yndb [sx [expr {$xn + 1.0}]] [expr {$yndb + 0.4}]

    # coupling capacitor: top plate on the input, bottom plate on the PMOS gates
    set ycc [expr {$ygb + 0.3 + 0.81 + 0.7 + $amp(cc) / 2.0}]
    cap xcc$tag [sx $xcc] $ycc $amp(cc)
    stack [sx $xgs] [expr {$ygb + 0.15}] 2 5
    mrect metal5 [expr {$xgs - 0.2}] [expr {$ygb - 0.05}] [expr {$xgs + 0.2}] [expr {$ycc - $amp(cc) / 2.0}]
    stack [sx $xisland] [expr {$yi + 0.15}] 2 5
    topvia [sx $xisland] [expr {$yi + 0.15}]
    mrect metal6 [expr {$xisland - 1.0}] [expr {$yi - 0.85}] $xcc [expr {$yi + 1.15}]

    set ::amp(ptap) $yptap
    set ::amp(ntap) $yntap
    set ::amp(pdb) $ypdb
    set ::amp(ndb) $yndb
    set ::amp(yi) $yi
    set ::amp(yp) $yp
    set ::amp(yn) $yn
    set ::amp(wprow) $wprow
    set ::amp(xrb) $xrb
    set ::amp(xpend) [expr {$xp + $amp(nfp) * 0.255 + 0.3}]
    set ::amp(xnend) $xnend
    return [expr {max($ycc + $amp(cc) / 2.0 + 0.6, $yndb + 0.4)}]
}

proc amp {ya} {
    global amp side strap
    foreach s {1 -1} {
        set side $s
        set top [amp_half $ya]
    }
    set side 1

    # rails and well across the centre
    set xpend $amp(xpend)
    set xnend $amp(xnend)
    tap n [expr {-$xpend}] $xpend $amp(ptap) -$strap(vddr) $strap(vddr)
    rect nwell [expr {-$xpend - 0.4}] [expr {$amp(yp) - $amp(wprow) / 2.0 - 0.31}] \
        [expr {$xpend + 0.4}] [expr {$amp(ptap) + 0.85}]
    tap p [expr {-$xnend}] $xnend $amp(ntap) -$strap(vss) $strap(vss)
    rail_vias $amp(ptap) vddr
    rail_vias $amp(ntap) vss

    # bias track joining both resistors, the replica and the decoupling capacitor
    rect metal2 [expr {-$amp(xrb) - 0.18}] $ya [expr {$amp(xrb) + 0.18}] [expr {$ya + 0.3}]

    # diode-connected PMOS, its drain lane on the right
    set nf $amp(bias_nfp)
    set wp [snap [expr {$amp(bias_wp) / $nf}]]
    set xr [expr {[strip 0 $nf $nf] + 0.65}]
    mos sg13_lv_pmos xmb2 0 $amp(yp) $wp $nf
    sources 0 $amp(yp) $wp $nf $amp(ptap)
    drains 0 $amp(yp) $wp $nf $amp(pdb)
    lassign [gate 0 $amp(yp) $wp $nf] xg yg
    rect metal2 [expr {$xg - 0.13}] $ya [expr {$xg + 0.13}] $yg
    rect metal2 [strip 0 $nf 0] $amp(pdb) [expr {$xr + 0.2}] [expr {$amp(pdb) + 0.4}]
    via via2 $xr [expr {$amp(pdb) + 0.2}]
    via via2 $xr [expr {$ya + 0.15}]
    rect metal3 [expr {$xr - 0.1}] [expr {$ya + 0.15}] [expr {$xr + 0.1}] [expr {$amp(pdb) + 0.2}]

    # current source NMOS, its drain lane on the left
    set nf $amp(bias_nfn)
    set wn [snap [expr {$amp(bias_wn) / $nf}]]
    set xl [expr {[strip 0 $nf 0] - 0.65}]
    mos sg13_lv_nmos xmb1 0 $amp(yn) $wn $nf
    sources 0 $amp(yn) $wn $nf $amp(ntap)
    drains 0 $amp(yn) $wn $nf $amp(ndb)
    lassign [gate 0 $amp(yn) $wn $nf] xg yg
    rect metal2 [expr {$xg - 0.2}] $amp(yi) [expr {$xg + 0.2}] $yg
    label_port vbn metal2 [expr {$xg - 0.2}] $amp(yi) [expr {$xg + 0.2}] [expr {$amp(yi) + 0.3}]

    # vbn down to both buffers on Metal4
    stack $xg [expr {$amp(yi) + 0.15}] 2 4
    stack $xg $::buf(vbn) 2 4
    rect metal4 [expr {$xg - 0.15}] $::buf(vbn) [expr {$xg + 0.15}] [expr {$amp(yi) + 0.15}]
    rect metal2 [expr {$xl - 0.2}] $amp(ndb) [strip 0 $nf $nf] [expr {$amp(ndb) + 0.4}]
    via via2 $xl [expr {$amp(ndb) + 0.2}]
    via via2 $xl [expr {$ya + 0.15}]

    # decoupling capacitor: bottom plate on the bias, top plate to the PMOS tap through Metal5
    set ycb [expr {$top + 1.0 + $amp(cb) / 2.0 + 0.6}]
    set ymim [expr {$ycb - $amp(cb) / 2.0}]
    cap xcb 0 $ycb $amp(cb)
    set ystack [expr {$ymim - 1.2}]
    rect metal3 [expr {$xl - 0.1}] [expr {$ya + 0.15}] [expr {$xl + 0.1}] $ystack
    stack $xl $ystack 3 5
    rect metal5 [expr {$xl - 0.2}] $ystack [expr {$xl + 0.2}] [expr {$ymim + 0.5}]
    set xv [expr {$xr + 1.6}]
    stack $xv [expr {$amp(ptap) + 0.25}] 1 5
    set yisland [expr {$ymim - 2.4}]
    rect metal5 [expr {$xv - 0.2}] [expr {$amp(ptap) + 0.25}] [expr {$xv + 0.2}] $yisland
    topvia $xv $yisland
    rect metal6 0 [expr {$yisland - 1.0}] [expr {$xv + 1.0}] [expr {$ymim + 2.0}]
    return [expr {$ycb + $amp(cb) / 2.0 + 0.6}]
}

# TAP BUFFERS
# One buffer on each side, mirrored. Rows from the bottom: NMOS gate bus, NMOS, PMOS gate
# bus, PMOS. From the inner end: the PMOS bias replica in both rows, the output inverter,
# Rp1, Rn under Rp2, then Cn under Cp. The gate buses end at their capacitors, so Rn and Rp1
# sit beyond the devices and only the DC nets vbn and vbp cross the rows. The input is only
# the capacitors' top plates and the TopMetal1 between them.

proc buffer {yb} {
    global buf side
    set tag [expr {$side > 0 ? "n" : "p"}]
    set bx $buf(x)
    set nfn $buf(nfn)
    set nfp $buf(nfp)
    set wn [snap [expr {$buf(wn) / $nfn}]]
    set wp [snap [expr {$buf(wp) / $nfp}]]
    set wrn $buf(rep_wn)
    set wrp $buf(rep_wp)
    set lp $buf(lp)
    set lrn $buf(rep_ln)
    set hp [expr {[pitch $lp] / 2.0}]
    set hrn [expr {[pitch $lrn] / 2.0}]
    set half [expr {$buf(cin) / 2.0}]
    set rcn [expr {$buf(rn_l) / 2.0 + 0.28}]
    set rc1 [expr {$buf(rp1_l) / 2.0 + 0.28}]
    set rc2 [expr {$buf(rp2_l) / 2.0 + 0.28}]

    # columns
    set xrep $bx
    set xm0 [expr {$xrep + 1.3}]
    set xn [expr {$xm0 + $nfn * 0.255}]
    set xp [expr {$xm0 + $nfp * $hp}]
    set xl [expr {$xrep - 0.255 - 0.3}]
    set xnr [expr {$xn + $nfn * 0.255 + 0.3}]
    set xpr [expr {$xp + $nfp * $hp + 0.3}]
    set xr1 [expr {max($xnr, $xpr) + 1.4}]
    set xr2 [expr {$xr1 + 1.3}]
    set xo [expr {$xr2 + 1.6}]
    set xc [expr {$xr2 + 3.6 + $half + 0.6}]

    # rows
    set yn [expr {$yb + 1.44 + $wn / 2.0}]
    set yndb [expr {$yn + $wn / 2.0 + 0.1}]
    set yntap [expr {$yndb + 0.7}]
    set yvbn [expr {$yb + 0.15 + 2 * $rcn}]
    set yi [expr {max($yntap + 1.0, $yvbn + 1.1)}]
    set yp [expr {$yi + 1.54 + $wp / 2.0}]
    set ypdb [expr {$yp + $wp / 2.0 + 0.1}]
    set yptap [expr {$ypdb + 0.7}]
    set yvbp [expr {$yi + 0.15 + 2 * $rc1}]
    set yout [expr {$yi + 0.15 + 2 * $rc2}]
    set ycn [expr {$yb + 0.85 + $half + 0.6}]
    set ycp [expr {$ycn + 2 * ($half + 0.6) + 1.0}]

    # NMOS row: the output NMOS on the gn bus, its replica on vbn
    mos sg13_lv_nmos xmbn$tag [sx $xn] $yn $wn $nfn 1
    sources [sx $xn] $yn $wn $nfn $yntap 1
    drains [sx $xn] $yn $wn $nfn $yndb 1
    gates [sx $xn] $yn $wn $nfn 2 $yb
    mos sg13_lv_nmos xmrn$tag [sx $xrep] $yn $wrn 1 0 $lrn
    sources [sx $xrep] $yn $wrn 1 $yntap 0 $lrn
    drains [sx $xrep] $yn $wrn 1 $yndb 0 $lrn
    narrow [sx $xrep] $yn $lrn
    mrect metal2 [expr {$xrep - $hrn - 0.1}] $yndb [expr {$xrep - 0.255 + 0.2}] [expr {$yndb + 0.4}]
    tap p [sx $xl] [sx $xnr] $yntap [sx $xl] [sx $::strap(vss)]
    set ::buf(vss_rail) $yntap

    # PMOS row: the output PMOS on the gp bus, the replica diode
    mos sg13_lv_pmos xmbp$tag [sx $xp] $yp $wp $nfp 1 $lp
    sources [sx $xp] $yp $wp $nfp $yptap 1 $lp
    drains [sx $xp] $yp $wp $nfp $ypdb 1 $lp
    gates [sx $xp] $yp $wp $nfp 2 $yi $lp
    mos sg13_lv_pmos xmrp$tag [sx $xrep] $yp $wrp 1
    sources [sx $xrep] $yp $wrp 1 $yptap
    drains [sx $xrep] $yp $wrp 1 $ypdb
    narrow [sx $xrep] $yp
    tap n [sx $xl] [sx $xpr] $yptap [sx $xl] [sx $::strap(vbuf)]
    set ::buf(vddr_rail) $yptap
    mrect nwell [expr {$xl - 0.4}] [expr {$yp - $wp / 2.0 - 0.31}] [expr {$xpr + 0.4}] [expr {$yptap + 0.85}]

    # output: NMOS drains to PMOS drains, the PMOS drain bar on to Rp2's top
    foreach i {1 5} {
        set xs [strip [sx $xn] $nfn $i]
        via via2 $xs [expr {$yndb + 0.2}]
        via via2 $xs [expr {$ypdb + 0.2}]
        rect metal3 [expr {$xs - 0.1}] [expr {$yndb + 0.2}] [expr {$xs + 0.1}] [expr {$ypdb + 0.2}]
    }
    mrect metal2 [expr {$xp + (1 - $nfp / 2.0) * 2 * $hp}] $ypdb [expr {$xo + 0.13}] [expr {$ypdb + 0.4}]
    mrect metal2 [expr {$xo - 0.13}] $ypdb [expr {$xo + 0.13}] [expr {$yout + 0.18}]
    mrect metal2 [expr {$xr2 - 0.18}] [expr {$yout - 0.18}] [expr {$xo + 0.13}] [expr {$yout + 0.18}]
    label_port t$tag metal2 [sx [expr {$xpr - 0.3}]] $ypdb [sx [expr {$xpr + 0.3}]] [expr {$ypdb + 0.4}]

    # replica: drains and the diode's gate on one Metal3 lane, then vbp above the rows to Rp1
    lassign [gate [sx $xrep] $yp $wrp 1] xgr ygr
    set xlane [strip [sx $xrep] 1 0]
    via via2 $xlane [expr {$yndb + 0.2}]
    via via2 $xlane [expr {$ypdb + 0.2}]
    via via2 $xgr $ygr
    via via2 $xlane $yvbp
    rect metal3 [expr {$xlane - 0.1}] [expr {$yndb + 0.2}] [expr {$xlane + 0.1}] $yvbp
    rect metal3 [expr {min($xlane, $xgr) - 0.1}] [expr {$ygr - 0.1}] [expr {max($xlane, $xgr) + 0.1}] [expr {$ygr + 0.1}]
    mrect metal2 [expr {$xrep - 0.255 - 0.2}] [expr {$yvbp - 0.18}] [expr {$xr1 + 0.18}] [expr {$yvbp + 0.18}]

    # resistors: Rn from vbn down to the gn bus, Rp1 and Rp2 up from the gp bus
    res rhigh xrn$tag [sx $xr2] [expr {$yb + 0.15 + $rcn}] $buf(res_w) $buf(rn_l)
    res rhigh xrpa$tag [sx $xr1] [expr {$yi + 0.15 + $rc1}] $buf(res_w) $buf(rp1_l)
    res rhigh xrpb$tag [sx $xr2] [expr {$yi + 0.15 + $rc2}] $buf(res_w) $buf(rp2_l)

    # vbn from the centre to the replica's gate and on between the rows to Rn's top
    set ::buf(vbn) $yvbn
    lassign [gate [sx $xrep] $yn $wrn 1 0 $lrn] xgn ygn
    set xv [expr {$xrep + 0.6}]
    mrect metal2 0 [expr {$yvbn - 0.15}] [expr {$xr2 + 0.18}] [expr {$yvbn + 0.15}]
    mrect metal2 [expr {$xv - 0.13}] [expr {$ygn - 0.13}] [expr {$xv + 0.13}] $yvbn
    rect metal2 [expr {min([sx $xv], $xgn) - 0.13}] [expr {$ygn - 0.13}] [expr {max([sx $xv], $xgn) + 0.13}] [expr {$ygn + 0.13}]

    # coupling capacitors stacked beyond the resistors, Cn on the gn bus and Cp above it.
    # Each bottom plate is reached by a Metal5 strip that stops at the MIM edge.
    cap xcn$tag [sx $xc] $ycn $buf(cin)
    cap xcp$tag [sx $xc] $ycp $buf(cin)

    set xgn [expr {$xc - 2.0}]
    mrect metal2 [expr {$xm0 - 0.2}] $yb [expr {$xgn + 0.2}] [expr {$yb + 0.3}]
    stack [sx $xgn] [expr {$yb + 0.15}] 2 5
    mrect metal5 [expr {$xgn - 0.2}] [expr {$yb - 0.05}] [expr {$xgn + 0.2}] [expr {$ycn - $half}]

    set xgp [expr {$xc - $half - 1.4}]
    set ygp [expr {$ycp - $half - 0.35}]
    mrect metal2 [expr {$xm0 - 0.2}] $yi [expr {$xgp + 0.2}] [expr {$yi + 0.3}]
    stack [sx $xgp] [expr {$yi + 0.15}] 2 5
    mrect metal5 [expr {$xgp - 0.2}] [expr {$yi - 0.05}] [expr {$xgp + 0.2}] [expr {$ygp + 0.2}]
    mrect metal5 [expr {$xgp - 0.2}] [expr {$ygp - 0.2}] [expr {$xc - $half}] [expr {$ygp + 0.2}]

    # input: a short TopMetal1 bridge between the top plates
    mrect metal6 [expr {$xc - 1.0}] [expr {$ycn + $half - 1.0}] [expr {$xc + 1.0}] [expr {$ycp - $half + 1.0}]
    label_port b$tag metal6 [sx [expr {$xc - 0.5}]] [expr {$ycn + $half + 0.1}] \
        [sx [expr {$xc + 0.5}]] [expr {$ycn + $half + 0.9}]
    return [expr {max($ycp + $half + 1.2, $yptap + 1.0, $yout + 0.6)}]
}

proc buffers {yb} {
    global side
    foreach s {1 -1} {
        set side $s
        set top [buffer $yb]
    }
    set side 1
    rail_vias $::buf(vss_rail) vss
    rail_vias $::buf(vddr_rail) vbuf

    # buffer supply straps over this block alone, joined on Metal2 in the gap below it
    global strap
    set yj [expr {$yb - 1.5}]
    rect metal2 [expr {-$strap(vbuf)}] [expr {$yj - 0.3}] $strap(vbuf) [expr {$yj + 0.3}]
    foreach s {1 -1} {
        set x [expr {$s * $strap(vbuf)}]
        rect metal3 [expr {$x - $strap(width) / 2.0}] [expr {$yj - 0.5}] [expr {$x + $strap(width) / 2.0}] $top
        via via2 $x $yj
    }
    label_port vbuf metal3 [expr {$strap(vbuf) - 0.5}] [expr {$yb + 0.5}] \
        [expr {$strap(vbuf) + 0.5}] [expr {$yb + 1.5}]
    return $top
}

# DECAP

proc decap {yb} {
    global decap strap side
    set half [expr {$decap(side) / 2.0}]
    set yc [expr {$yb + $half + 0.6}]
    foreach s {1 -1} {
        set side $s
        cap xdec[expr {$s > 0 ? 1 : 2}] [sx $decap(x)] $yc $decap(side)

        # bottom plate to vss along its lower half
        mrect metal5 $decap(x) [expr {$yc - $half - 0.6}] \
            [expr {$strap(vss) + $strap(width) / 2.0}] [expr {$yc - 2.0}]
        for {set k 0} {$k < 4} {incr k} {
            set y [expr {$yc - $half + 1.0 + 2.0 * $k}]
            stack [sx $strap(vss)] $y 3 5
        }

        # top plate to vddr through a Metal5 island
        set xi $strap(vddr)
        mrect metal5 [expr {$xi - 1.0}] [expr {$yc + 1.0}] [expr {$xi + 1.0}] [expr {$yc + $half}]
        mrect metal6 $decap(x) [expr {$yc + 1.0}] [expr {$xi + 1.0}] [expr {$yc + $half}]
        mrect via5 [expr {$xi - 0.6}] [expr {$yc + 2.0}] [expr {$xi + 0.6}] [expr {$yc + $half - 1.0}]
        for {set k 0} {$k < 4} {incr k} {
            set y [expr {$yc + 2.5 + 2.0 * $k}]
            stack [sx $xi] $y 3 5
        }
    }
    set side 1
    return [expr {$yc + $half + 0.6}]
}

# SUPPLY STRAPS

proc straps {y1 y2} {
    global strap
    foreach s {1 -1} {
        foreach net {vss vddr} {
            set x [expr {$s * $strap($net)}]
            rect metal3 [expr {$x - $strap(width) / 2.0}] $y1 [expr {$x + $strap(width) / 2.0}] $y2
        }
    }
    foreach net {vss vddr} {
        label_port $net metal3 [expr {$strap($net) - 0.5}] [expr {$y1 + 0.5}] \
            [expr {$strap($net) + 0.5}] [expr {$y1 + 1.5}]
    }
}

# rail ends onto the straps
proc rail_vias {y net} {
    global strap
    foreach s {1 -1} {
        stack [expr {$s * $strap($net)}] [expr {$y + 0.25}] 1 3
    }
}

# CELL

drc off
load rtwo_seg -silent
set top [decap 0.0]
set top [bank [expr {$top + 2.0}]]
set top [buffers [expr {$top + 3.0}]]
set top [amp [expr {$top + 3.0}]]
straps 0.0 $top

select top cell
file mkdir $out
gds write $out/rtwo_seg.gds
quit -noprompt
