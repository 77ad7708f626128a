# device sizes: total width, length and the fingers drawn (width per finger is w/nf)
set gm_slice {
    MTA1 {pmos 28 0.5 4}   MTA2 {pmos 28 0.5 4}   MTA3 {pmos 28 0.5 4}   MTA4 {pmos 28 0.5 4}
    MTB  {pmos 28 0.5 4}
    M1A  {pmos 2.98 0.5 1} M2A  {pmos 2.98 0.5 1} M1B  {pmos 1.98 0.5 1} M2B  {pmos 1.98 0.5 1}
    MSP  {pmos 84 0.5 12}  MSN  {pmos 84 0.5 12}
    MCP  {pmos 40 0.5 4}   MCN  {pmos 40 0.5 4}
    MKP  {nmos 24 0.5 3}   MKN  {nmos 24 0.5 3}
    MFP  {nmos 64 2 8}     MFN  {nmos 64 2 8}
    MGP  {nmos 24 2 3}     MGN  {nmos 24 2 3}
    MXTP {pmos 28 0.5 4}   MXTN {pmos 28 0.5 4}
    MXAP {pmos 4 1 1}      MXAN {pmos 4 1 1}
    MXBP {pmos 4 1 1}      MXBN {pmos 4 1 1}
    MXDP {nmos 4 2 1}      MXDN {nmos 4 2 1}
    MXOP {nmos 4 2 1}      MXON {nmos 4 2 1}
}
set cmfb {
    MTA1 {pmos 8.75 0.5 1} MTB1 {pmos 8.75 0.5 1} MTA2 {pmos 8.75 0.5 1} MTB2 {pmos 8.75 0.5 1}
    MA1  {pmos 4 0.5 1}    MB1  {pmos 4 0.5 1}    MA2  {pmos 4 0.5 1}    MB2  {pmos 4 0.5 1}
    MD   {nmos 9.1 2 1}    MDC  {nmos 5 0.5 1}    MTC  {pmos 3.5 0.5 1}
    MCT  {nmos 1 0.5 1}    MCB  {nmos 0.5 12 1}
    R1   {rppd 0.5 290 5}  R2   {rppd 0.5 290 5}
}
# integrating capacitors (side of the square) and their lead resistors
set caps {
    c1 {cap_cmim 25.8 rppd 2 4.9}
    c2 {cap_cmim 28.74 rppd 2 4.9}
    cr {cap_cmim 28.63 rppd 2 4.9}
}
# output load diodes
set load_diodes {
    MDP  {nmos 168 0.5 21} MDN  {nmos 168 0.5 21}
}
set tgate {
    M1 {nmos 4 0.13 2}     M2 {pmos 1 0.13 1}
}
set plate_reset {
    M1 {nmos 0.5 0.13 1}
}
set idle_plate {
    MH {nmos 0.15 0.5 1}   MD1 {pmos 16 0.5 4}    MD2 {pmos 16 0.5 4}
}
# sampling network: six equal mim units
set sampler {
    unit {cap_cmim 7.5}
}

# drawing primitives, all in um on the 5 nm grid
proc um {v} { format %.3fum [expr {round($v * 200.0) / 200.0}] }

proc paintbox {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# via stack centred at x y, with 0.4 um pads so that no island is under the minimum area
proc via {x y from to} {
    set cuts {- via1 via2 via3 via4}
    for {set level $from} {$level < $to} {incr level} {
        paintbox metal$level [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
        paintbox [lindex $cuts $level] [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    }
    paintbox metal$to [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}

# metal5 to topmetal1, with the kit's wider enclosures
proc topvia {x y} {
    paintbox metal5 [expr {$x-0.45}] [expr {$y-0.45}] [expr {$x+0.45}] [expr {$y+0.45}]
    paintbox via5 [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
    paintbox metal6 [expr {$x-0.9}] [expr {$y-0.9}] [expr {$x+0.9}] [expr {$y+0.9}]
}

proc pin {name layer x1 y1 x2 y2} {
    paintbox $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# mos device with its diffusion's lower left corner at x y; up 1 puts the gate
# contacts above the diffusion, up 0 below, and the drains run out on the gate side
proc mos {name type w l nf x y {up 1}} {
    set width [expr {$nf*$l + ($nf-1)*0.38 + 0.68}]
    set llx [expr {$type eq "pmos" ? $x - 0.31 : $x}]
    if {$up} {
        set lly [expr {$type eq "pmos" ? $y - 0.31 : $y - 0.18}]
    } else {
        set lly [expr {$y - 0.37}]
    }
    box [um $llx] [um $lly] [um $llx] [um $lly]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf m 1 guard 0 \
        viagate 0 viasrc 0 viadrn 100 topc $up botc [expr {1 - $up}] conn_gates 1
    select cell $name
    set bb [box values]
    select clear
    if {abs([lindex $bb 0] - $llx) > 0.003 || abs([lindex $bb 1] - $lly) > 0.003} {
        error "$name placed at $bb, not at $llx $lly"
    }
    set d {}; set s {}
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$x + 0.15 + $k*($l + 0.38)}]
        if {$k % 2 == 0} {lappend d $cx} else {lappend s $cx}
    }
    set gy [expr {$up ? $y + $w + 0.22 : $y - 0.22}]
    return [dict create x1 $x x2 [expr {$x+$width}] y1 $y y2 [expr {$y+$w}] d $d s $s gy $gy up $up]
}

# drain stripes (metal2) carried across the gate contacts to a bar whose centre is at y
proc dbar {dev y} {
    set ds [dict get $dev d]
    set up [dict get $dev up]
    set yin [expr {$up ? [dict get $dev y2] - 0.2 : [dict get $dev y1] + 0.2}]
    foreach cx $ds { paintbox metal2 [expr {$cx-0.1}] $yin [expr {$cx+0.1}] $y }
    paintbox metal2 [expr {[lindex $ds 0]-0.15}] [expr {$y-0.15}] [expr {[lindex $ds end]+0.15}] [expr {$y+0.15}]
    return $y
}

# source stripes (metal1) carried away from the gate side to a bar whose centre is at y
proc sbar {dev y} {
    set ss [dict get $dev s]
    set up [dict get $dev up]
    set yin [expr {$up ? [dict get $dev y1] + 0.2 : [dict get $dev y2] - 0.2}]
    foreach cx $ss { paintbox metal1 [expr {$cx-0.13}] $yin [expr {$cx+0.13}] $y }
    paintbox metal1 [expr {[lindex $ss 0]-0.15}] [expr {$y-0.15}] [expr {[lindex $ss end]+0.15}] [expr {$y+0.15}]
    return $y
}

# gate contact bar carried out to one side; returns the pad's x
proc gexit {dev side {reach 0.45}} {
    set gy [dict get $dev gy]
    if {$side eq "left"} {
        set x [expr {[dict get $dev x1] - $reach}]
        paintbox metal1 $x [expr {$gy-0.08}] [expr {[lindex [dict get $dev d] 0]}] [expr {$gy+0.08}]
    } else {
        set x [expr {[dict get $dev x2] + $reach}]
        set last [expr {[dict get $dev x2] - 0.15}]
        paintbox metal1 $last [expr {$gy-0.08}] $x [expr {$gy+0.08}]
    }
    return $x
}

# routing: metal3 tracks in channels, metal4 verticals from terminals to tracks;
# every vertical is checked against the others so that a short shows here first
proc channel {name y0 nets} {
    global chan
    set k 0
    foreach net $nets {
        if {$net ne "-"} {
            foreach n [split $net ,] { set chan($name,$n) [expr {$y0 + 0.6*$k}] }
        }
        incr k
    }
}

proc trackof {c net} {
    global chan
    if {![info exists chan($c,$net)]} { error "no track for $net in channel $c" }
    return $chan($c,$net)
}

proc clash {net x y1 y2} {
    global verticals
    set lo [expr {min($y1,$y2)}]; set hi [expr {max($y1,$y2)}]
    foreach v $verticals {
        lassign $v n vx vlo vhi
        set dx [expr {abs($vx - $x)}]
        if {$n eq $net && $dx < 0.005} continue
        if {$dx < 0.605 && $lo < $vhi + 0.45 && $vlo < $hi + 0.45} {
            return "metal4 of $net at $x $lo $hi meets $n at $vx $vlo $vhi"
        }
    }
    return ""
}

proc vline {net x y1 y2} {
    global verticals
    set problem [clash $net $x $y1 $y2]
    if {$problem ne ""} { error $problem }
    set lo [expr {min($y1,$y2)}]; set hi [expr {max($y1,$y2)}]
    lappend verticals [list $net $x $lo $hi]
    paintbox metal4 [expr {$x-0.15}] $lo [expr {$x+0.15}] $hi
}

proc reach {c net x} {
    global extent
    lappend extent($c,$net) $x
}

# terminal at x y on metal level, tied to its net's track in channel c
proc hook {net c x y level} {
    set ty [trackof $c $net]
    via $x $y $level 4
    vline $net $x $y $ty
    via $x $ty 3 4
    reach $c $net $x
}

# one net's tracks in two channels joined at x
proc riser {net c1 c2 x} {
    set y1 [trackof $c1 $net]; set y2 [trackof $c2 $net]
    via $x $y1 3 4
    via $x $y2 3 4
    vline $net $x $y1 $y2
    reach $c1 $net $x
    reach $c2 $net $x
}

proc tracks {{full {}} {x1 0} {x2 0}} {
    global chan extent
    foreach key [array names extent] {
        lassign [split $key ,] c net
        set y $chan($key)
        set xs [lsort -real $extent($key)]
        set lo [expr {[lindex $xs 0] - 0.2}]; set hi [expr {[lindex $xs end] + 0.2}]
        if {$net in $full} { set lo $x1; set hi $x2 }
        paintbox metal3 $lo [expr {$y-0.15}] $hi [expr {$y+0.15}]
    }
}

# one device of a size table, placed with its diffusion's lower left corner at x y
proc dev {table name inst x y up} {
    lassign [dict get $table $name] type w l nf
    mos $inst $type [expr {double($w)/$nf}] $l $nf $x $y $up
}

# common-centroid quad of two devices split in halves: first and second in the
# top row, second and first in the bottom row, the top row shifted by 2.1 um so
# that every terminal reaches the channel below on its own vertical; both rows
# have their gates below, the sources meet the well tap above
proc quad {table first second a y} {
    lassign [dict get $table $first] type w l
    set w [expr {$w / 2.0}]
    set ytop [expr {$y + $w + 1.5}]
    set q [dict create]
    dict set q bottom1 [mos ${second}_b pmos $w $l 1 $a $y 0]
    dict set q bottom2 [mos ${first}_b pmos $w $l 1 [expr {$a + 4.0}] $y 0]
    dict set q top1 [mos ${first}_a pmos $w $l 1 [expr {$a + 2.1}] $ytop 0]
    dict set q top2 [mos ${second}_a pmos $w $l 1 [expr {$a + 6.1}] $ytop 0]
    return $q
}

# rppd of nx segments in series, laid horizontally from x y upwards; returns the
# two terminal points (end of the top segment at the right, of the bottom one at the left)
proc serpentine {name w l nx x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::rppd $name w $w l $l nx $nx bar 0 guard 0
    select cell $name
    rotate 90
    select cell $name
    set bb [box values]
    select clear
    set x [lindex $bb 0]; set y [lindex $bb 1]
    set half [expr {($nx*0.98 - 0.48)/2.0}]
    set left [list [expr {$x + 0.045}] [expr {$x + 0.335}]]
    set right [list [expr {$x + $l + 0.525}] [expr {$x + $l + 0.815}]]
    for {set k 0} {$k < $nx - 1} {incr k} {
        set yk [expr {$y + $half + (($nx-1)/2.0 - $k)*0.98}]
        set end [expr {$k % 2 == 0 ? $left : $right}]
        foreach layer {metal1 metal2} {
            paintbox $layer [lindex $end 0] [expr {$yk - 0.98 - 0.23}] [lindex $end 1] [expr {$yk + 0.23}]
        }
    }
    set ytop [expr {$y + $half + ($nx-1)/2.0*0.98}]
    set ybottom [expr {$y + $half - ($nx-1)/2.0*0.98}]
    set bend [expr {($nx - 2) % 2 == 0 ? $left : $right}]
    set last [expr {$bend eq $left ? $right : $left}]
    return [list [expr {([lindex $right 0] + [lindex $right 1])/2.0}] $ytop \
                 [expr {([lindex $last 0] + [lindex $last 1])/2.0}] $ybottom]
}

# rails, substrate ties and the main well's taps of a row cell
proc row_frame {W} {
    paintbox metal1 0 0.2 $W 1.2
    paintbox psd 0 0.25 $W 1.15
    paintbox psc 0.3 0.45 [expr {$W-0.3}] 0.95
    paintbox psd 0 11.1 $W 11.7
    paintbox psc 0.3 11.25 [expr {$W-0.3}] 11.55
    paintbox metal1 0 11.2 $W 11.6
    foreach x [list 0 [expr {$W-0.3}]] {
        paintbox metal1 $x 1.2 [expr {$x+0.3}] 11.2
        paintbox metal1 $x 46.85 [expr {$x+0.3}] 62.3
    }
    paintbox nwell 0 43.0 $W 63.7
    paintbox nsd 0.3 46.4 [expr {$W-0.3}] 46.9
    paintbox nsc 0.5 46.5 [expr {$W-0.5}] 46.8
    paintbox metal1 0 46.45 $W 46.85
    paintbox nsd 0.3 62.35 [expr {$W-0.3}] 63.25
    paintbox nsc 0.5 62.55 [expr {$W-0.5}] 63.05
    paintbox metal1 0 62.3 $W 63.3
}

# rails doubled on metal5 so that the row's supplies hold along its length
proc row_rails {W} {
    paintbox metal5 0 0 $W 2.0
    paintbox metal5 0 61.8 $W 63.8
    foreach x {5 25 35 55} { via $x 0.7 1 5 }
    foreach x {10 25 35 50} { via $x 62.8 1 5 }
}

# channels of a row cell, bottom track first
proc row_channels {} {
    channel C 12.1 {fp,fn vx vdm vcmc vbn}
    channel B 26.5 {vx,vdm,xmn senp,vbc,senn vcmc xmp,fn gp,gn outp,outn vss inp inn fp vref vbpc vbnc}
    channel A 46.0 {xsp,sa,xsn tp,sb,tn sa1 sb1 sa2 sb2 vbc vbp}
}

# input quads, each in its own well tied to its common source
proc input_quads {y} {
    global gm_slice
    foreach {first second a tail} {M1A M2A 22.51 sa M1B M2B 32.21 sb} {
        set q [quad $gm_slice $first $second $a $y]
        set b1 [dict get $q bottom1]; set b2 [dict get $q bottom2]
        set t1 [dict get $q top1]; set t2 [dict get $q top2]
        set fd [expr {$first eq "M1A" ? "fn" : "fp"}]
        set sd [expr {$first eq "M1A" ? "fp" : "fn"}]
        dbar $b1 34.35; dbar $b2 34.35
        set ytd [expr {[dict get $t1 y1] - 0.7}]
        dbar $t1 $ytd; dbar $t2 $ytd
        hook $sd B [lindex [dict get $b1 d] 0] 34.35 2
        hook inn B [gexit $b1 left 0.55] [dict get $b1 gy] 1
        hook $fd B [lindex [dict get $b2 d] 0] 34.35 2
        hook inp B [gexit $b2 right] [dict get $b2 gy] 1
        hook $fd B [lindex [dict get $t1 d] 0] $ytd 2
        hook inp B [gexit $t1 left 0.55] [dict get $t1 gy] 1
        hook $sd B [lindex [dict get $t2 d] 0] $ytd 2
        hook inn B [gexit $t2 right] [dict get $t2 gy] 1
        set ysb [expr {[dict get $b1 y2] + 0.35}]
        sbar $b1 $ysb; sbar $b2 $ysb
        paintbox metal1 [lindex [dict get $b1 s] 0] [expr {$ysb-0.15}] [lindex [dict get $b2 s] 0] [expr {$ysb+0.15}]
        set yst [expr {[dict get $t1 y2] + 0.35}]
        sbar $t1 $yst; sbar $t2 $yst
        paintbox metal1 [lindex [dict get $t1 s] 0] [expr {$yst-0.15}] [lindex [dict get $t2 s] 0] [expr {$yst+0.15}]
        hook $tail A [expr {$a + 3.2}] $ysb 1
        hook $tail A [expr {$a + 5.0}] $yst 1
        set yt [expr {$yst + 0.55}]
        paintbox nsd $a $yt [expr {$a+7.3}] [expr {$yt+0.6}]
        paintbox nsc [expr {$a+0.1}] [expr {$yt+0.15}] [expr {$a+7.2}] [expr {$yt+0.45}]
        paintbox metal1 $a [expr {$yt+0.1}] [expr {$a+7.3}] [expr {$yt+0.5}]
        paintbox metal1 [expr {$a+6.0}] $yst [expr {$a+6.3}] [expr {$yt+0.1}]
        paintbox nwell [expr {$a-0.31}] 34.6 [expr {$a+7.59}] [expr {$yt+0.9}]
    }
}

# tail drains to their tracks
proc tail_hooks {} {
    hook sa A 21.0 52.35 2
    hook sb A 29.5 52.35 2
    hook sa A 38.65 52.35 2
}

proc slice_cell {} {
    global gm_slice cmfb tail_x chan extent verticals
    array unset chan; array unset extent; set verticals {}
    load slice
    set W 62.0

    row_frame $W
    paintbox nwell 0 34.6 20.4 63.7
    paintbox nwell 41.6 34.6 $W 63.7
    row_channels

    # sinks, sources to the bottom rail
    set MFP [dev $gm_slice MFP MFP 2.22 2.0 1]
    set MGP [dev $gm_slice MGP MGP 22.56 2.0 1]
    set MGN [dev $gm_slice MGN MGN 32.0 2.0 1]
    set MFN [dev $gm_slice MFN MFN 40.44 2.0 1]
    foreach d [list $MFP $MGP $MGN $MFN] { sbar $d 1.05 }
    dbar $MFP 10.65; dbar $MGP 10.65; dbar $MGN 10.65; dbar $MFN 10.65
    paintbox metal2 [lindex [dict get $MFP d] end] 10.5 [dict get $MGP x1] 10.8
    paintbox metal2 [lindex [dict get $MGN d] end] 10.5 [dict get $MFN x1] 10.8
    hook vbn C [gexit $MFP left] 10.22 1
    hook vbn C [gexit $MFN right] 10.22 1
    hook vcmc C [gexit $MGP right] 10.22 1
    hook vcmc C [gexit $MGN left] 10.22 1
    hook fp C 11.89 10.65 2
    hook fn C 54.87 10.65 2

    # cascodes, boosters and the cmfb's nmos
    set y 16.2
    set MXDP [dev $gm_slice MXDP MXDP 2.5 $y 1]
    set MXOP [dev $gm_slice MXOP MXOP 6.18 $y 1]
    set MKP [dev $gm_slice MKP MKP 9.86 $y 1]
    set MCB [dev $cmfb MCB cMCB 18.5 $y 1]
    set MCT [dev $cmfb MCT cMCT 32.2 $y 1]
    set MDC [dev $cmfb MDC cMDC 34.4 $y 1]
    set MD [dev $cmfb MD cMD 36.6 $y 1]
    set MKN [dev $gm_slice MKN MKN 49.2 $y 1]
    set MXON [dev $gm_slice MXON MXON 53.14 $y 1]
    set MXDN [dev $gm_slice MXDN MXDN 56.82 $y 1]
    foreach d [list $MXDP $MXOP $MKP $MCB $MCT $MDC $MD $MKN $MXON $MXDN] {
        sbar $d 15.65
        dbar $d 25.85
    }
    foreach d [list $MXDP $MXOP $MCB $MD $MXON $MXDN] {
        set x [lindex [dict get $d s] end]
        paintbox metal1 [expr {$x-0.15}] 11.4 [expr {$x+0.15}] 15.65
    }
    hook fp C 12.65 15.65 1
    hook fn C [lindex [dict get $MKN s] end] 15.65 1
    hook vx C [lindex [dict get $MCT s] 0] 15.65 1
    hook vdm C [lindex [dict get $MDC s] 0] 15.65 1

    # gates tied to their own drains: pad to drain stripe on metal2
    foreach {d side} [list $MXDP left $MXDN right $MCT right] {
        set gx [gexit $d $side]
        set gy [dict get $d gy]
        via $gx $gy 1 2
        set dx [lindex [dict get $d d] 0]
        paintbox metal2 [expr {min($gx,$dx)}] [expr {$gy-0.15}] [expr {max($gx,$dx)}] [expr {$gy+0.15}]
    }
    hook xmp B [lindex [dict get $MXDP d] 0] 25.85 2
    hook xmn B [lindex [dict get $MXDN d] 0] 25.85 2
    hook vbc B [lindex [dict get $MCT d] 0] 25.85 2
    hook gp B [lindex [dict get $MXOP d] 0] 25.85 2
    hook xmp B [gexit $MXOP right] [dict get $MXOP gy] 1
    hook outp B 11.77 25.85 2
    hook gp B [gexit $MKP right] [dict get $MKP gy] 1
    hook vx B [lindex [dict get $MCB d] 0] 25.85 2
    riser vx C B [lindex [dict get $MCB d] 0]
    hook vbc B [gexit $MCB right] [dict get $MCB gy] 1
    hook vcmc B [lindex [dict get $MDC d] 0] 25.85 2
    riser vcmc C B [lindex [dict get $MDC d] 0]
    hook vbc B [gexit $MDC right] [dict get $MDC gy] 1
    hook vdm B [lindex [dict get $MD d] 0] 25.85 2
    riser vdm C B [lindex [dict get $MD d] 0]
    hook vcmc B [gexit $MD right] [dict get $MD gy] 1
    hook outn B 51.11 25.85 2
    hook gn B [gexit $MKN left] [dict get $MKN gy] 1
    hook gn B [lindex [dict get $MXON d] 0] 25.85 2
    hook xmn B [gexit $MXON right] [dict get $MXON gy] 1

    # folded sources' cascodes, boosters' pmos and the cmfb pairs, gates below
    set y 35.0
    set MXBP [dev $gm_slice MXBP MXBP 2.2 $y 0]
    set MXAP [dev $gm_slice MXAP MXAP 4.9 $y 0]
    set MCP [dev $gm_slice MCP MCP 7.8 $y 0]
    set MA1 [dev $cmfb MA1 cMA1 12.8 $y 0]
    set MB1 [dev $cmfb MB1 cMB1 15.0 $y 0]
    set MB2 [dev $cmfb MB2 cMB2 45.82 $y 0]
    set MA2 [dev $cmfb MA2 cMA2 48.02 $y 0]
    set MCN [dev $gm_slice MCN MCN 50.38 $y 0]
    set MXAN [dev $gm_slice MXAN MXAN 55.42 $y 0]
    set MXBN [dev $gm_slice MXBN MXBN 58.12 $y 0]
    foreach d [list $MXBP $MXAP $MCP $MA1 $MB1 $MB2 $MA2 $MCN $MXAN $MXBN] {
        dbar $d 34.35
        sbar $d [expr {[dict get $d y2] + 0.35}]
    }
    paintbox metal1 [dict get $MXBP x2] 39.2 [dict get $MXAP x2] 39.5
    paintbox metal1 [dict get $MXAN x2] 39.2 [dict get $MXBN x2] 39.5
    paintbox metal2 2.2 34.2 2.85 34.5
    hook xmp B [lindex [dict get $MXDP d] 0] 34.35 2
    hook vbnc B [gexit $MXBP right] 34.78 1
    hook gp B [lindex [dict get $MXAP d] 0] 34.35 2
    hook fp B [gexit $MXAP right] 34.78 1
    riser fp C B [expr {[dict get $MXAP x2] + 0.45}]
    hook outp B 10.3 34.35 2
    hook vbpc B [gexit $MCP right] 34.78 1
    hook vss B [lindex [dict get $MA1 d] 0] 34.35 2
    hook senp B [gexit $MA1 right] 34.78 1
    hook vcmc B [lindex [dict get $MB1 d] 0] 34.35 2
    hook vref B [gexit $MB1 right] 34.78 1
    hook vcmc B [lindex [dict get $MB2 d] 0] 34.35 2
    hook vref B [gexit $MB2 right] 34.78 1
    hook vss B [lindex [dict get $MA2 d] 0] 34.35 2
    hook senn B [gexit $MA2 right] 34.78 1
    hook outn B 51.11 34.35 2
    hook vbpc B [gexit $MCN right] 34.78 1
    hook gn B [lindex [dict get $MXAN d] 0] 34.35 2
    hook fn B [gexit $MXAN right] 34.78 1
    hook xmn B [lindex [dict get $MXBN d] 0] 34.35 2
    hook vbnc B [gexit $MXBN right] 34.78 1
    hook xsp A 4.4 39.35 1
    hook tp A [lindex [dict get $MCP s] 0] 45.35 1
    hook sa1 A [lindex [dict get $MA1 s] 0] 39.35 1
    hook sb1 A [lindex [dict get $MB1 s] 0] 39.35 1
    hook sb2 A [lindex [dict get $MB2 s] 0] 39.35 1
    hook sa2 A [lindex [dict get $MA2 s] 0] 39.35 1
    hook tn A [lindex [dict get $MCN s] end] 45.35 1
    hook xsn A 57.6 39.35 1
    riser fn C B 47.5
    via 43.5 11.4 1 4
    vline vss 43.5 11.4 [trackof B vss]
    via 43.5 [trackof B vss] 3 4
    reach B vss 43.5
    riser vbc B A 31.0

    input_quads $y

    # vbp row: every source on vdd, one gate line
    set p1 [row_devices 53.0 {
        gm_slice MXTP MXTP 0.62  gm_slice MSP MSP 0.4  cmfb MTA1 cMTA1 1.0  cmfb MTB1 cMTB1 0.4
        gm_slice MTA1 MTA1 0.4  gm_slice MTA2 MTA2 0.4  gm_slice MTB MTB 0.4
        gm_slice MTA3 MTA3 0.4  gm_slice MTA4 MTA4 0.4  cmfb MTB2 cMTB2 0.4  cmfb MTA2 cMTA2 0.4
        cmfb MTC cMTC 0.4  gm_slice MSN MSN 1.0  gm_slice MXTN MXTN 0.4}]
    foreach {inst d} $p1 {
        dbar $d 52.35
        sbar $d 62.45
        set p($inst) $d
        if {$inst in {MTA1 MTA2 MTB MTA3 MTA4}} { dict set tail_x $inst [dict get $d x1] }
    }
    paintbox metal1 [lindex [dict get $p(MXTP) d] 0] 52.7 [lindex [dict get $p(MXTN) d] end] 52.86
    foreach {left right} {MTA1 MTA2 MTA3 MTA4} {
        paintbox metal2 [dict get $p($left) x2] 52.2 [dict get $p($right) x1] 52.5
    }
    foreach gap {16.2 45.8} { hook vbp A $gap 52.78 1 }
    hook xsp A 3.3 52.35 2
    hook tp A 11.0 52.35 2
    hook sa1 A [lindex [dict get $p(cMTA1) d] 0] 52.35 2
    hook sb1 A [lindex [dict get $p(cMTB1) d] 0] 52.35 2
    tail_hooks
    hook sb2 A [lindex [dict get $p(cMTB2) d] 0] 52.35 2
    hook sa2 A [lindex [dict get $p(cMTA2) d] 0] 52.35 2
    hook vbc A [lindex [dict get $p(cMTC) d] 0] 52.35 2
    hook tn A 51.0 52.35 2
    hook xsn A 58.59 52.35 2

    # cmfb resistors above the well
    lassign [dict get $cmfb R1] type w l nx
    set seg [expr {double($l)/$nx}]
    lassign [serpentine cR1 $w $seg $nx 1.2 64.6] xa ya xb yb
    hook sa1 A $xa $ya 2
    hook sb1 A $xb $yb 2
    lassign [serpentine cR2 $w $seg $nx 2.0 70.0] xa ya xb yb
    hook sa2 A $xa $ya 2
    hook sb2 A $xb $yb 2

    # signal pins come out at the bottom edge
    foreach {net x} {senp 14.43 outp 15.8 vref 16.63 inp 17.45 inn 41.0 outn 42.0 senn 49.65} {
        set ty [trackof B $net]
        via $x $ty 3 4
        vline $net $x 0 $ty
        reach B $net $x
        pin $net metal4 [expr {$x-0.15}] 0 [expr {$x+0.15}] 0.6
    }

    tracks {vbn vbpc vbnc vbp} 0 $W

    row_rails $W

    global slice_bias
    set slice_bias {}
    foreach {net c} {vbn C vbpc B vbnc B vbp A} {
        set ty [trackof $c $net]
        pin $net metal3 0 [expr {$ty-0.15}] 0.6 [expr {$ty+0.15}]
        lappend slice_bias $net $ty
    }
    pin vss metal1 0 0.2 1.0 1.2
    pin vdd metal1 0 62.3 1.0 63.3
}


# output load: the slice's input quads and tails in their places, and an nmos
# diode on each folding node where the slice has its sinks
proc load_cell {} {
    global gm_slice load_diodes tail_x slice_pins chan extent verticals
    array unset chan; array unset extent; set verticals {}
    load outload
    set W 62.0
    row_frame $W
    row_channels

    set MDP [dev $load_diodes MDP MDP 2.22 2.0 1]
    set MDN [dev $load_diodes MDN MDN 40.44 2.0 1]
    # the gate pad sits too close under the drain bar for a strip of its own,
    # so pad, outer drain stripe and bar are one piece of metal2
    foreach {d side} [list $MDP left $MDN right] {
        sbar $d 1.05
        dbar $d 10.65
        set gx [gexit $d $side]
        set gy [dict get $d gy]
        via $gx $gy 1 2
        set dx [lindex [dict get $d d] [expr {$side eq "left" ? 0 : "end"}]]
        paintbox metal2 [expr {min($gx,$dx)-0.2}] [expr {$gy-0.2}] [expr {max($gx,$dx)+0.2}] 10.8
    }
    set xp [lindex [dict get $MDP d] 5]
    set xn [lindex [dict get $MDN d] 7]
    hook fp C $xp 10.65 2
    hook fn C $xn 10.65 2
    riser fp C B $xp
    riser fn C B $xn

    input_quads 35.0

    # tails on one gate line
    set ds {}
    foreach inst {MTA1 MTA2 MTB MTA3 MTA4} {
        set d [dev $gm_slice $inst $inst [dict get $tail_x $inst] 53.0 0]
        dbar $d 52.35
        sbar $d 62.45
        dict set ds $inst $d
    }
    foreach {left right} {MTA1 MTA2 MTA3 MTA4} {
        paintbox metal2 [dict get $ds $left x2] 52.2 [dict get $ds $right x1] 52.5
    }
    paintbox metal1 16.2 52.7 45.8 52.86
    foreach gap {16.2 45.8} { hook vbp A $gap 52.78 1 }
    tail_hooks

    foreach net {inp inn} {
        set x [dict get $slice_pins $net]
        set ty [trackof B $net]
        via $x $ty 3 4
        vline $net $x 0 $ty
        reach B $net $x
        pin $net metal4 [expr {$x-0.15}] 0 [expr {$x+0.15}] 0.6
    }

    # bias lines pass through to the slices
    reach C vbn 0
    reach B vbpc 0
    reach B vbnc 0
    tracks {vbn vbpc vbnc vbp} 0 $W
    row_rails $W
    pin vss metal1 0 0.2 1.0 1.2
    pin vdd metal1 0 62.3 1.0 63.3
}

proc row_devices {y items} {
    global gm_slice cmfb
    set x 0
    set out {}
    foreach {table name inst gap} $items {
        set x [expr {$x + $gap}]
        set d [dev [set $table] $name $inst $x $y 0]
        lappend out $inst $d
        set x [dict get $d x2]
    }
    return $out
}

# mim capacitor with its lead resistor: node - rppd - top plate, bottom plate on vss
proc cap_cell {name} {
    global caps
    lassign [dict get $caps $name] captype side restype rw rl
    load $name
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim ${name}_c w $side l $side
    select cell ${name}_c
    set bb [box values]
    select clear
    set x2 [lindex $bb 2]
    set cy [expr {[lindex $bb 3] / 2.0}]

    # top plate out on topmetal1, down to the resistor's lower head
    paintbox metal6 [expr {$x2 - 3.0}] [expr {$cy - 1.5}] [expr {$x2 + 2.4}] [expr {$cy + 1.5}]
    set vx [expr {$x2 + 1.4}]
    topvia $vx $cy
    via $vx $cy 2 5
    set rx [expr {$x2 + 3.0}]
    set rlen [expr {$rl + 0.86}]
    box [um $rx] [um [expr {$cy - 0.2 - 0.2}]] [um $rx] [um $cy]
    magic::gencell sg13g2::rppd ${name}_r w $rw l $rl bar 0 guard 0
    select cell ${name}_r
    set rb [box values]
    select clear
    set rmid [expr {([lindex $rb 0] + [lindex $rb 2]) / 2.0}]
    set ylow [expr {([lindex $rb 1] + [lindex $rb 3]) / 2.0 - $rl/2.0 - 0.28}]
    set yhigh [expr {([lindex $rb 1] + [lindex $rb 3]) / 2.0 + $rl/2.0 + 0.28}]
    paintbox metal2 [expr {$vx - 0.2}] [expr {$ylow - 0.2}] $rmid [expr {$cy + 0.2}]
    paintbox metal2 [expr {$vx - 0.2}] [expr {$ylow - 0.2}] [expr {$rmid + 0.5}] [expr {$ylow + 0.15}]

    # substrate tie under the plate's corner
    paintbox psd -1.3 0 -0.1 0.7
    paintbox psc -1.15 0.15 -0.25 0.55
    paintbox metal1 -1.2 0.1 -0.2 0.6
    via -0.5 0.35 1 5
    paintbox metal5 -0.7 0 0 1.0

    # node on metal4 above the upper head, bottom plate as a metal5 pin
    via $rmid $yhigh 2 4
    pin node metal4 [expr {$rmid - 0.2}] [expr {$yhigh - 0.2}] [expr {$rmid + 0.2}] [expr {$yhigh + 0.2}]
    pin vss metal5 [lindex $bb 0] [lindex $bb 1] [expr {[lindex $bb 0] + 2.0}] [expr {[lindex $bb 1] + 2.0}]

    # node pin and plate edge from the cell's lower left corner
    global capinfo
    set capinfo($name) [list [expr {$rmid + 1.3}] $yhigh [lindex $bb 3]]
}

# pin positions of the switch cells, on metal4 at the bottom edge
set cell_pins {
    switch {b 4.0 on 4.7 a 5.4 onb 6.1}
    reset  {b 4.0 on 4.7 a 5.4}
    holder {plate 1.15 level 2.09}
}

# transmission gate, or the plate reset (its nmos alone) in the same frame so
# that it stands in a row of switches
proc switch_cell {name table} {
    global cell_pins chan extent verticals
    array unset chan; array unset extent; set verticals {}
    load $name
    set W 7.0

    paintbox metal1 0 0.2 $W 1.0
    paintbox psd 0 0.25 $W 0.95
    paintbox psc 0.3 0.4 [expr {$W-0.3}] 0.8
    paintbox nwell 0 10.9 $W 14.9
    paintbox nsd 0.3 13.6 [expr {$W-0.3}] 14.4
    paintbox nsc 0.5 13.8 [expr {$W-0.5}] 14.2
    paintbox metal1 0 13.6 $W 14.4
    channel S 8.3 {on a b onb}

    set n [dev $table M1 M1 0.6 2.0 1]
    sbar $n 1.65
    paintbox metal1 [lindex [dict get $n s] 0] 1.5 4.15 1.8
    dbar $n 7.65
    hook a S 0.75 7.65 2
    hook b S 4.0 1.65 1
    hook on S [gexit $n right] [dict get $n gy] 1

    if {[dict exists $table M2]} {
        set p [dev $table M2 M2 2.0 11.5 0]
        sbar $p 13.05
        paintbox metal1 0.6 12.9 [lindex [dict get $p s] 0] 13.2
        dbar $p 10.85
        hook a S 0.75 13.05 1
        hook b S [lindex [dict get $p d] 0] 10.85 2
        hook onb S [gexit $p right] [dict get $p gy] 1
    }

    foreach {net x} [dict get $cell_pins $name] {
        set ty [trackof S $net]
        if {$net ne "b"} { via $x $ty 3 4 }
        vline $net $x 0 $ty
        reach S $net $x
        pin $net metal4 [expr {$x-0.15}] 0 [expr {$x+0.15}] 0.6
    }
    tracks
    pin vss metal1 0 0.2 1.0 1.0
    pin vdd metal1 0 13.6 1.0 14.4
}

# idle plate holder: the off nmos below, the two dummy strongarm inputs in a
# well of their own on level, so that the well taps tie to level and not to vdd
proc holder_cell {} {
    global idle_plate cell_pins chan extent verticals
    array unset chan; array unset extent; set verticals {}
    load holder
    set W 22.0

    paintbox metal1 0 0.2 $W 1.0
    paintbox psd 0 0.25 $W 0.95
    paintbox psc 0.3 0.4 [expr {$W-0.3}] 0.8
    paintbox nwell 0 6.5 $W 14.9
    paintbox nsd 0.3 13.6 [expr {$W-0.3}] 14.4
    paintbox nsc 0.5 13.8 [expr {$W-0.5}] 14.2
    paintbox metal1 0 13.6 $W 14.4
    channel S 3.8 {plate level}

    # the generator draws this narrow holder as a dogbone whose own gate contact
    # would sit 0.12 um from the drain's metal1 (M1.b), so the gate is contacted
    # here instead, 0.4 um above the channel's centre
    lassign [dict get $idle_plate MH] type w l
    box 1.0um 1.8um 1.0um 1.8um
    magic::gencell sg13g2::sg13_lv_$type MH w $w l $l nf 1 m 1 guard 0 \
        viagate 0 viasrc 0 viadrn 100 topc 0 botc 0
    select cell MH
    set bb [box values]
    select clear
    if {abs([lindex $bb 0] - 1.0) > 0.003 || abs([lindex $bb 1] - 1.8) > 0.003} {
        error "MH placed at $bb"
    }
    set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
    set cy [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
    set xd [expr {$cx - 0.47}]
    set xs [expr {$cx + 0.47}]
    paintbox poly [expr {$cx-0.25}] [expr {$cy+0.25}] [expr {$cx+0.25}] [expr {$cy+0.555}]
    paintbox metal1 [expr {$cx-0.13}] [expr {$cy+0.325}] [expr {$xs+0.2}] [expr {$cy+0.485}]
    paintbox pc [expr {$cx-0.08}] [expr {$cy+0.325}] [expr {$cx+0.08}] [expr {$cy+0.485}]
    paintbox metal1 [expr {$xs-0.2}] $cy [expr {$xs+0.2}] [expr {$cy+0.485}]
    paintbox metal1 [expr {$xd-0.35}] [expr {$cy-0.35}] [expr {$xd+0.15}] [expr {$cy+0.105}]
    hook plate S $xd $cy 2
    hook level S $xs $cy 1

    set MD1 [dev $idle_plate MD1 MD1 3.0 8.0 0]
    set MD2 [dev $idle_plate MD2 MD2 12.9 8.0 0]
    foreach d [list $MD1 $MD2] {
        dbar $d 7.2
        sbar $d 14.0
    }
    set reach [expr {([dict get $MD2 x1] - [dict get $MD1 x2]) / 2.0}]
    set gx [gexit $MD1 right $reach]
    gexit $MD2 left $reach
    hook plate S $gx [dict get $MD1 gy] 1
    hook level S [lindex [dict get $MD1 d] 1] 7.2 2
    hook level S [lindex [dict get $MD1 s] 1] 14.0 1
    hook level S [lindex [dict get $MD2 d] 1] 7.2 2

    foreach {net x} [dict get $cell_pins holder] {
        set ty [trackof S $net]
        via $x $ty 3 4
        vline $net $x 0 $ty
        reach S $net $x
        pin $net metal4 [expr {$x-0.15}] 0 [expr {$x+0.15}] 0.6
    }
    tracks
    pin vss metal1 0 0.2 1.0 1.0
}

# six mim units in two rows of three; every unit's top plate (t) and bottom
# plate (b) come out on metal4 at the top edge, in the gaps between columns
proc sampler_cell {} {
    global sampler sampler_pins sampler_height
    load sampler
    lassign [dict get $sampler unit] type side
    set plate [expr {$side + 1.2}]
    set sampler_pins {}
    set ytopedge [expr {2*$plate + 2.0}]
    set sampler_height $ytopedge
    foreach {row y0 tx bx} [list 0 0 [expr {$plate + 0.8}] -0.8 1 [expr {$plate + 2.0}] [expr {$plate + 1.6}] -1.6] {
        for {set col 0} {$col < 3} {incr col} {
            set x0 [expr {1.8 + ($plate + 5.0)*$col}]
            box [um $x0] [um $y0] [um $x0] [um $y0]
            magic::gencell sg13g2::cap_cmim u${row}${col} w $side l $side
            set ym [expr {$y0 + $plate/2.0}]

            # top plate out on topmetal1 to the right
            set xt [expr {$x0 + $tx}]
            paintbox metal6 [expr {$x0 + $plate - 3.0}] [expr {$ym - 1.0}] [expr {$xt + 0.9}] [expr {$ym + 1.0}]
            topvia $xt $ym
            via $xt $ym 4 5
            paintbox metal4 [expr {$xt-0.15}] $ym [expr {$xt+0.15}] $ytopedge

            # bottom plate out on a metal5 tab to the left
            set xb [expr {$x0 + $bx}]
            paintbox metal5 [expr {$xb - 0.2}] [expr {$ym - 0.5}] $x0 [expr {$ym + 0.5}]
            via $xb $ym 4 5
            paintbox metal4 [expr {$xb-0.15}] $ym [expr {$xb+0.15}] $ytopedge
            lappend sampler_pins [list $row $col $xt $xb]
        }
    }
}

# edge of the slice row: one dummy of each row's outer device, every terminal on its rail
proc edge_cell {name side} {
    global gm_slice
    load $name
    set W 5.0
    paintbox metal1 0 0.2 $W 1.2
    paintbox psd 0 0.25 $W 1.15
    paintbox psc 0.3 0.45 [expr {$W-0.3}] 0.95
    paintbox psd 0 11.1 $W 11.7
    paintbox psc 0.3 11.25 [expr {$W-0.3}] 11.55
    paintbox metal1 0 11.2 $W 11.6
    paintbox nwell 0 34.6 $W 63.7
    paintbox nsd 0.3 46.4 [expr {$W-0.3}] 46.9
    paintbox nsc 0.5 46.5 [expr {$W-0.5}] 46.8
    paintbox metal1 0 46.45 $W 46.85
    paintbox nsd 0.3 62.35 [expr {$W-0.3}] 63.25
    paintbox nsc 0.5 62.55 [expr {$W-0.5}] 63.05
    paintbox metal1 0 62.3 $W 63.3
    paintbox metal5 0 0 $W 2.0
    paintbox metal5 0 61.8 $W 63.8

    # devices sit next to the slice, their ties on the outer side
    set x [expr {$side eq "left" ? 2.0 : 0.5}]
    set tie [expr {$side eq "left" ? 0.8 : 4.2}]
    set gtie [expr {$side eq "left" ? 1.4 : 3.6}]
    set rows {MFP 2.0 1 10.65 1.05 vss MXDP 16.2 1 25.85 15.65 vss MXBP 35.0 0 34.35 39.35 vdd MXTP 53.0 0 52.35 62.45 vdd}
    foreach {proto y up ybar ys rail} $rows {
        lassign [dict get $gm_slice $proto] type w l nf
        set d [mos d$proto $type [expr {double($w)/$nf}] $l 1 $x $y $up]
        sbar $d $ys
        dbar $d $ybar
        set yrail [expr {$rail eq "vss" ? 0.7 : 62.8}]
        set dx [lindex [dict get $d d] 0]
        set sx [lindex [dict get $d s] 0]
        paintbox metal2 $tie [expr {$ybar-0.15}] $dx [expr {$ybar+0.15}]
        via $tie $ybar 1 2
        paintbox metal1 [expr {$tie-0.15}] $ybar [expr {$tie+0.15}] $yrail
        set gx [gexit $d [expr {$side eq "left" ? "left" : "right"}] [expr {$side eq "left" ? $x - $gtie : $gtie - [dict get $d x2]}]]
        paintbox metal1 [expr {$gx-0.15}] [dict get $d gy] [expr {$gx+0.15}] $yrail
        paintbox metal1 [expr {min($sx,$tie)}] [expr {$ys-0.15}] [expr {max($sx,$tie)}] [expr {$ys+0.15}]
    }
    foreach y {0.7} { foreach x {1.0 4.0} { via $x $y 1 5 } }
    foreach y {62.8} { foreach x {1.0 4.0} { via $x $y 1 5 } }

    # supplies for the blocks below the row, out at the bottom edge
    via 2.5 62.8 1 4
    pin vdd metal4 2.35 0 2.65 62.8
    via 3.3 0.7 1 4
    pin vss metal4 3.15 0 3.45 0.7
}

# slice pins along the bottom edge, x from the slice's origin
set slice_pins {senp 14.43 outp 15.8 vref 16.63 inp 17.45 inn 41.0 outn 42.0 senn 49.65}

# place a cell with its bounding box's lower left corner at x y
proc place {cell inst x y {orient 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient
    identify $inst
    select cell $inst
    set bb [box values]
    select clear
    return $bb
}

# buses on metal3 below the row, one track each or shared by nets that do not overlap;
# every net's bus runs from its first drop to its last, or over a group's common span
proc buses {y0 pitch tracks} {
    global busy busx
    array unset busy; array unset busx
    set k 0
    foreach track $tracks {
        foreach net [split $track ,] { set busy($net) [expr {$y0 - $pitch*$k}] }
        incr k
    }
    return [expr {$y0 - $pitch*($k - 1)}]
}

# metal4 from a pin at x y down to its net's bus
proc drop {net x y} {
    global busy busx
    if {![info exists busy($net)]} { error "no bus for $net" }
    set yb $busy($net)
    vline $net $x $y $yb
    via $x $yb 3 4
    lappend busx($net) $x
}

proc draw_buses {groups ports} {
    global busy busx
    foreach net [array names busx] {
        set xs [lsort -real $busx($net)]
        set span($net) [list [lindex $xs 0] [lindex $xs end]]
    }
    foreach group $groups {
        set lo 1e9; set hi -1e9
        foreach net $group {
            lassign $span($net) a b
            set lo [expr {min($lo,$a)}]; set hi [expr {max($hi,$b)}]
        }
        foreach net $group { set span($net) [list $lo $hi] }
    }
    foreach net [lsort [array names span]] { puts "bus $net y $busy($net) x $span($net)" }
    foreach net [array names span] {
        lassign $span($net) a b
        foreach other [array names span] {
            if {$other eq $net || $busy($other) != $busy($net)} continue
            lassign $span($other) c d
            if {$a < $d + 1.0 && $c < $b + 1.0} { error "buses $net and $other overlap" }
        }
        set y $busy($net)
        set x1 [expr {$a - 0.3}]
        paintbox metal3 $x1 [expr {$y-0.15}] [expr {$b + 0.3}] [expr {$y+0.15}]
        if {$net in $ports} {
            box [um $x1] [um [expr {$y-0.15}]] [um [expr {$x1+0.6}]] [um [expr {$y+0.15}]]
            label $net c metal3
            port make
        }
    }
}

# smallest shift, in steps of 0.2 um, that lets every drop of a block (net, x
# from the block's origin, y of the pin) reach its bus without meeting another
proc free_shift {x drops} {
    global busy
    for {set k 0} {$k < 60} {incr k} {
        set shift [expr {0.2*$k}]
        set ok 1
        foreach {net dx y} $drops {
            if {[clash $net [expr {$x + $shift + $dx}] $y $busy($net)] ne ""} { set ok 0; break }
        }
        if {$ok} { return [expr {$x + $shift}] }
    }
    error "no free place for a block at $x"
}

# a group of switch cells side by side, upside down so that their pins face the
# buses above, rails tied to the supply buses at the group's right end (holders
# have their wells on level, so a group of them gets no vdd rail)
proc switch_group {names switches x ytop} {
    global cell_pins
    set y [expr {$ytop - 14.9}]
    set x0 $x
    foreach inst $names {
        set conn [lassign [dict get $switches $inst] cell]
        set drops {}
        foreach {port net} $conn {
            lappend drops $net [dict get $cell_pins $cell $port] [expr {$ytop - 0.3}]
        }
        set x [free_shift $x $drops]
        set bb [place $cell $inst $x $y v]
        foreach {net dx yp} $drops { drop $net [expr {$x + $dx}] $yp }
        set x [lindex $bb 2]
    }
    set holders [expr {$cell eq "holder"}]

    # rails, ties and well run through the gaps that the shifts left
    paintbox psd $x0 [expr {$y + 13.95}] $x [expr {$y + 14.65}]
    paintbox nsd [expr {$x0 + 0.3}] [expr {$y + 0.5}] [expr {$x - 0.3}] [expr {$y + 1.3}]
    paintbox nwell $x0 $y $x [expr {$y + ($holders ? 8.4 : 4.0)}]
    if {$holders} {
        paintbox metal1 $x0 [expr {$y + 0.5}] $x [expr {$y + 1.3}]
        set drops [list vss 0.6 [expr {$y + 14.3}]]
    } else {
        set drops [list vss 0.6 [expr {$y + 14.3}] vdd 1.5 [expr {$y + 0.9}]]
    }
    set x [free_shift $x $drops]
    paintbox metal1 $x0 [expr {$y + 13.9}] [expr {$x + 1.0}] [expr {$y + 14.7}]
    via [expr {$x + 0.6}] [expr {$y + 14.3}] 1 4
    drop vss [expr {$x + 0.6}] [expr {$y + 14.3}]
    if {!$holders} {
        paintbox metal1 $x0 [expr {$y + 0.5}] [expr {$x + 1.9}] [expr {$y + 1.3}]
        via [expr {$x + 1.5}] [expr {$y + 0.9}] 1 4
        drop vdd [expr {$x + 1.5}] [expr {$y + 0.9}]
    }
    return [expr {$x + 5.0}]
}

proc core_cell {} {
    global slice_pins capinfo sampler_pins sampler_height verticals slice_bias
    load core
    set verticals {}

    # slice row: the output load, the filter, then gm4 interleaved with the replica
    set row {
        load outload {inp outp inn outn}
        gm1  slice {inp inp  inn inn  outp outp outn outn senp s1p senn s1n vref vcm}
        gm2  slice {inp outp inn outn outp outn outn outp senp s1p senn s1n vref vcm}
        gm3a slice {inp n2p  inn n2n  outp outn outn outp senp s1p senn s1n vref vcm}
        gm3b slice {inp n2p  inn n2n  outp outn outn outp senp s1p senn s1n vref vcm}
        gm3c slice {inp n2p  inn n2n  outp outn outn outp senp s1p senn s1n vref vcm}
        gm4a slice {inp outp inn outn outp n2p  outn n2n  senp s2p senn s2n vref vcm}
        gma  slice {inp rinp inn rinn outp slicep outn slicen senp srp senn srn vref vcmr}
        gm4b slice {inp outp inn outn outp n2p  outn n2n  senp s2p senn s2n vref vcm}
        gmb  slice {inp rinp inn rinn outp slicep outn slicen senp srp senn srn vref vcmr}
        gm4c slice {inp outp inn outn outp n2p  outn n2n  senp s2p senn s2n vref vcm}
        gmc  slice {inp rinp inn rinn outp slicep outn slicen senp srp senn srn vref vcmr}
    }

    # replica switches, the sampling network's and the idle copies' plate holders
    set switches {
        si1  {switch a vtp    b chopp  on chopb   onb chop}
        si2  {switch a vtn    b chopn  on chopb   onb chop}
        si3  {switch a vtn    b chopp  on chop    onb chopb}
        si4  {switch a vtp    b chopn  on chop    onb chopb}
        si5  {switch a chopp  b rinp   on preb    onb pre}
        si6  {switch a chopn  b rinn   on preb    onb pre}
        si7  {switch a vcm    b rinp   on pre     onb preb}
        si8  {switch a vcm    b rinn   on pre     onb preb}
        so1  {switch a slicep b repp   on chopob  onb chopo}
        so2  {switch a slicen b repn   on chopob  onb chopo}
        so3  {switch a slicep b repn   on chopo   onb chopob}
        so4  {switch a slicen b repp   on chopo   onb chopob}
        sp1  {switch a prep   b repp   on pre     onb preb}
        sp2  {switch a pren   b repn   on pre     onb preb}
        rstp {reset  a topp   b vrst   on sample}
        rstn {reset  a topn   b vrst   on sample}
        bp1  {switch a botp   b vrefp  on sample  onb sampleb}
        bp2  {switch a botp   b vrefp  on sample  onb sampleb}
        bp3  {switch a botp   b vrefp  on sample  onb sampleb}
        bp4  {switch a botp   b vrefn  on sampleb onb sample}
        bn1  {switch a botn   b vrefn  on sample  onb sampleb}
        bn2  {switch a botn   b vrefp  on sampleb onb sample}
        bn3  {switch a botn   b vrefp  on sampleb onb sample}
        bn4  {switch a botn   b vrefp  on sampleb onb sample}
        i1p  {holder plate i1tp level vrst}
        i1n  {holder plate i1tn level vrst}
        i2p  {holder plate i2tp level vrst}
        i2n  {holder plate i2tn level vrst}
    }

    # sampling networks: each unit's top and bottom plate, bottom row then top row,
    # cs of two units centred on the array, cr in the middle column
    set samplers {
        idle1 {i1tp outp  i1tp vrefp  i1tn outn   i1tn outn  i1tn vrefn  i1tp outp}
        samp  {topp repp  topp botp   topn repn   topn repn  topn botn   topp repp}
        idle2 {i2tp n2p   i2tp vrefp  i2tn n2n    i2tn n2n   i2tn vrefn  i2tp n2p}
    }

    # each node bus lies between its own sense bus and a supply, so that node 1 and node 2
    # see no coupling to each other, which would act as a negative damping conductance
    set ylow [buses -1.6 1.0 {
        s1p outp vss n2p s2p inp,i1tp,vcmr s1n outn vdd n2n s2n vcm inn,i1tn,srp topp,srn
        topn,slicep botp,slicen botn,rinp rinn repp vrefp,chopp,prep repn vrefn,chopn,pren vrst,vtp
        sample,pre sampleb,preb i2tp,chop i2tn,chopb vtn chopo chopob}]

    set bb [place edge_l edgel 0 0]
    drop vdd 2.5 0.3
    drop vss 3.3 0.3
    set x [lindex $bb 2]
    set x1 $x
    foreach {inst cell conn} $row {
        place $cell $inst $x 0
        foreach {port net} $conn {
            drop $net [expr {$x + [dict get $slice_pins $port]}] 0.3
        }
        set x [expr {$x + 62.0}]
    }
    place edge_r edger $x 0
    drop vdd [expr {$x + 2.5}] 0.3
    drop vss [expr {$x + 3.3}] 0.3

    # below the buses: capacitors with the replica's between node 2's, the sampling
    # networks with their switches, then the replica's switches
    set ytop [expr {$ylow - 1.5}]
    set cx [expr {$x1 + 70.0}]
    set blocks {
        c1 c1p outp  c1 c1n outn  switches {i1p i1n} -  sampler idle1 -
        c2 c2p n2p  cr crp repp  sampler samp -  switches {rstp rstn bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4} -
        cr crn repn  c2 c2n n2n  sampler idle2 -  switches {i2p i2n} -
        switches {si1 si2 si3 si4 si5 si6 si7 si8 so1 so2 so3 so4 sp1 sp2} -
    }
    foreach {cell inst net} $blocks {
        if {$cell eq "sampler"} {
            set top [expr {$ytop - 0.7}]
            set drops {}
            foreach pinpos $sampler_pins {t b} [dict get $samplers $inst] {
                lassign $pinpos row col xt xb
                lappend drops $t $xt $top $b $xb $top
            }
            set cx [free_shift $cx $drops]
            set bb [place sampler $inst $cx [expr {$ytop - 0.5 - $sampler_height}]]
            foreach {net dx y} $drops { drop $net [expr {$cx + $dx}] $y }
            set cx [expr {[lindex $bb 2] + 4.0}]
        } elseif {$cell eq "switches"} {
            set cx [switch_group $inst $switches $cx $ytop]
        } else {
            lassign $capinfo($cell) pinx piny height
            set cx [free_shift $cx [list $net $pinx [expr {$ytop - $height + $piny}]]]
            set bb [place $cell $inst $cx [expr {$ytop - $height}]]
            drop $net [expr {$cx + $pinx}] [expr {$ytop - $height + $piny}]
            paintbox metal5 [expr {$cx + 3.0}] [expr {$ytop - 0.5}] [expr {$cx + 7.0}] 1.0
            set cx [expr {[lindex $bb 2] + 4.0}]
        }
    }

    draw_buses {{outp outn n2p n2n}} {
        inp inn outp outn n2p n2n s1p s1n s2p s2n repp repn srp srn topp topn
        vcm vcmr vtp vtn vrst vrefp vrefn prep pren pre preb sample sampleb chop chopb chopo chopob}

    # supply and bias pins on the first slice
    pin vss metal5 0 0 2.0 2.0
    pin vdd metal5 0 61.8 2.0 63.8
    foreach {net y} $slice_bias {
        pin $net metal3 $x1 [expr {$y-0.15}] [expr {$x1+0.6}] [expr {$y+0.15}]
    }
}

# cells, then the core
slice_cell
edge_cell edge_l left
edge_cell edge_r right
foreach name [dict keys $caps] { cap_cell $name }
switch_cell switch $tgate
switch_cell reset $plate_reset
holder_cell
load_cell
sampler_cell
core_cell

# one gds write per session: a second one drops the pSD of every rppd already written
file mkdir build/layout
load core
gds write build/layout/core.gds
quit -noprompt
