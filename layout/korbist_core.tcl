cd $::env(LAYOUT_DIR)
drc off
locking disable

# GEOMETRY HELPERS
proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# A via tile with 0.05 um of both metals around it, enough for the directional enclosures
array set via_metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5} via5 {metal5 metal6}}
proc via {type x y {size 0.2}} {
    global via_metals
    set half [expr {$size / 2.0}]
    set pad [expr {$half + ($type eq "via5" ? 0.45 : 0.05)}]
    foreach layer $via_metals($type) {rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]}
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Horizontal and vertical wires by centre line
proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}
proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# DEVICES
# Every MOS comes from the kit's generator with its own guard ring and its gates joined at both ends.
# Source and drain leave on Metal3 bars across the strips. Without the bottom gate contact the
# generator brings the ring within 0.3 um of the gate's pSD (pSD.i, pSD.j).
proc shift {dx dy} {
    if {$dx > 0} {move e [um $dx]} elseif {$dx < 0} {move w [um [expr {-$dx}]]}
    if {$dy > 0} {move n [um $dy]} elseif {$dy < 0} {move s [um [expr {-$dy}]]}
}

proc mos {inst kind cx cy w nf {l 0.13}} {
    global dev
    box 0 0 0 0
    # Long gates get strips 0.15 um short of the gate pads (M2.b); a lower via coverage shortens
    # them. Narrow devices get no Via1 on their strips at all (see strap).
    set cover [expr {$w < 0.7 ? 0 : $l > 0.13 ? 80 : 100}]
    magic::gencell sg13g2::sg13_lv_$kind $inst w $w l $l nf $nf m 1 guard 1 conn_gates 1 viasrc $cover viadrn $cover
    lassign [instance list abutment $inst] x1 y1 x2 y2
    set hw [expr {($x2 - $x1) / 2.0}]
    set hh [expr {($y2 - $y1) / 2.0}]
    select cell $inst
    shift [expr {$cx - $hw}] [expr {$cy - $hh}]
    select clear
    set dev($inst) [dict create cx $cx cy $cy w $w nf $nf hw $hw hh $hh kind $kind pitch [expr {$l + 0.38}]]

    # A lone bottom gate pad is under the Metal2 minimum area (M2.d)
    if {$nf == 1} {vwire metal2 $cx [expr {$cy - $w / 2.0 - 0.2}] [expr {$cy - $w / 2.0 - 0.9}]}
}

proc column_x {inst j} {
    global dev
    dict with dev($inst) {return [expr {$cx + ($j - $nf / 2.0) * $pitch}]}
}

# Via2 cuts on the source or drain strips (side 0: columns 0, 2, ...; side 1: columns 1, 3, ...) at
# height dy from the centre; the Metal3 bar over them is drawn apart and must run 0.05 um past them.
proc drop {inst side dy} {
    global dev
    dict with dev($inst) {
        for {set j $side} {$j <= $nf} {incr j 2} {
            set x [column_x $inst $j]
            rect via2 [expr {$x - 0.1}] [expr {$cy + $dy - 0.1}] [expr {$x + 0.1}] [expr {$cy + $dy + 0.1}]
        }
    }
}

# Takes the joined gates up to a Metal3 bus at y; sign picks the finger right or left of the centre
proc gate {inst y {sign 1}} {
    global dev
    dict with dev($inst) {
        # on a finger's gate stub, not between two of them
        set x [expr {$cx + ($nf % 2 ? 0.0 : $sign * $pitch / 2.0)}]
        vwire metal2 $x [expr {$cy + $w / 2.0 + 0.2}] $y
        via via2 $x $y
    }
    return $x
}

# Ties the guard ring to a Metal1 rail at y, from the ring's left corner
proc tie {inst y} {
    global dev
    dict with dev($inst) {
        set x [expr {$cx - $hw - 0.08}]
        set edge [expr {$y > $cy ? $cy + $hh - 0.08 : $cy - $hh + 0.08}]
        rect metal1 $x [expr {min($edge, $y)}] [expr {$x + 0.4}] [expr {max($edge, $y)}]
    }
}

# rhigh segments in series, joined on Metal2 at alternate ends; the chain starts and ends at the bottom
proc resistor_chain {prefix xs cy w l {model rhigh}} {
    set k 0
    foreach x $xs {
        box 0 0 0 0
        magic::gencell sg13g2::$model $prefix$k w $w l $l m 1 bar 0 guard 1
        lassign [instance list abutment $prefix$k] x1 y1 x2 y2
        select cell $prefix$k
        shift [expr {$x - ($x2 - $x1) / 2.0}] [expr {$cy - ($y2 - $y1) / 2.0}]
        select clear
        incr k
    }
    set hh [expr {($y2 - $y1) / 2.0}]
    set ends [list [expr {$cy - $hh + 0.75}] [expr {$cy + $hh - 0.75}]]
    for {set k 0} {$k < [llength $xs] - 1} {incr k} {
        set y [lindex $ends [expr {($k + 1) % 2}]]
        rect metal2 [expr {[lindex $xs $k] - 0.18}] [expr {$y - 0.185}] [expr {[lindex $xs $k+1] + 0.18}] [expr {$y + 0.185}]
    }
    return [list [lindex $ends 0] [expr {$cy - $hh}] [expr {$cy + $hh}]]
}

proc capacitor {inst cx cy side} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $inst w $side l $side m 1 wmax 75 lmax 75
    lassign [instance list abutment $inst] x1 y1 x2 y2
    select cell $inst
    shift [expr {$cx - ($x2 - $x1) / 2.0}] [expr {$cy - ($y2 - $y1) / 2.0}]
    select clear
}

proc mirrored {values} {return [lmap value $values {expr {-$value}}]}

# KORBIST_CHOPPER_IN
# Five TG rows, side A (INA) left of x = 0 and side B its mirror image, NMOS next to the axis. Each
# row's INA or INB strips lie on a bar 1 um above its centre and the other terminal 1 um below.
load korbist_chopper_in -quiet

proc tg_row {prefix y mirror} {
    set nx [expr {-8.1 * $mirror}]
    set px [expr {-23.5 * $mirror}]
    mos ${prefix}N nmos $nx $y 5 16
    mos ${prefix}P pmos $px $y 5 32
    foreach inst [list ${prefix}N ${prefix}P] {
        drop $inst 0 1.0
        drop $inst 1 -1.0
    }
    gate ${prefix}N [expr {$y + 3.89}]
    gate ${prefix}P [expr {$y + 4.69}]
}

# Crossover between an upper and a lower row: X joins upper left to lower right on Metal4, Y joins
# lower left to upper right on Metal5, with equal lengths.
proc crossover {upper lower} {
    set middle [expr {($upper + $lower) / 2.0 - 1.0}]
    set upper [expr {$upper - 1.0}]
    set lower [expr {$lower - 1.0}]
    via via3 -1.0 $upper
    vwire metal4 -1.0 $upper $middle 0.3
    hwire metal4 $middle -1.0 1.0 0.3
    vwire metal4 1.0 $middle $lower 0.3
    via via3 1.0 $lower
    foreach {x y} [list -2.0 $lower 2.0 $upper] {
        via via3 $x $y
        via via4 $x $y
        rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    vwire metal5 -2.0 $lower $middle 0.3
    hwire metal5 $middle -2.0 2.0 0.3
    vwire metal5 2.0 $middle $upper 0.3
}

set rows {ISO 0 SH -11 SL -22 CH1 -33 CH2 -44}
foreach {row y} $rows {
    tg_row XM${row}A $y 1
    tg_row XM${row}B $y -1
    # INA and INB bars to their spines
    hwire metal3 [expr {$y + 1.0}] -33.5 -3.87 0.2
    hwire metal3 [expr {$y + 1.0}] 3.87 33.5 0.2
    via via3 -33.5 [expr {$y + 1.0}]
    via via3 33.5 [expr {$y + 1.0}]
}
vwire metal4 -33.5 -43.0 1.0 0.6
vwire metal4 33.5 -43.0 1.0 0.6

# Outer terminals; the input pins end at the outer edge, the crossed nets run into the axis channel
foreach {row y inner} {ISO 0 -31.0 SH -11 -1.0 SL -22 -2.0 CH1 -33 -1.0 CH2 -44 -2.0} {
    set y [expr {$y - 1.0}]
    if {$row eq "ISO"} {
        hwire metal3 $y -35.0 -3.87 0.2
        hwire metal3 $y 3.87 35.0 0.2
    } else {
        hwire metal3 $y -32.33 [expr {$inner + 0.15}] 0.2
        hwire metal3 $y [expr {3.0 + $inner - 0.15}] 32.33 0.2
    }
}
crossover -11 -22
crossover -33 -44

# Gate buses; the isolation and stimulus gates are shared by both sides
foreach {row y} {ISO 0 SH -11 SL -22} {
    hwire metal3 [expr {$y + 3.89}] -8.25 8.25
    hwire metal3 [expr {$y + 4.69}] -23.65 23.65
}
foreach {row y} {CH1 -33 CH2 -44} {
    foreach mirror {1 -1} {
        hwire metal3 [expr {$y + 3.89}] [expr {-8.25 * $mirror}] [expr {-4.0 * $mirror}]
        hwire metal3 [expr {$y + 4.69}] [expr {-23.65 * $mirror}] [expr {-19.0 * $mirror}]
    }
}

# VSS spines on the NMOS rings, VDD spines on the PMOS rings, joined below the last row
set bottom -49.0
rect metal1 -3.59 $bottom -3.0 3.2
rect metal1 3.0 $bottom 3.59 3.2
rect metal1 -3.59 [expr {$bottom - 0.6}] 3.59 $bottom
rect metal1 -32.6 [expr {$bottom - 1.0}] -32.09 3.2
rect metal1 32.09 [expr {$bottom - 1.0}] 32.6 3.2
foreach x {-32.35 32.35} {via via1 $x [expr {$bottom - 1.6}] 0.3}
rect metal1 -32.6 [expr {$bottom - 1.85}] -32.09 [expr {$bottom - 1.0}]
rect metal1 32.09 [expr {$bottom - 1.85}] 32.6 [expr {$bottom - 1.0}]
hwire metal2 [expr {$bottom - 1.6}] -32.55 32.55 0.5

# Ports
pin INP metal3 -34.5 -1.0
pin INN metal3 34.5 -1.0
pin STHI metal3 -10.0 -12.0
pin STLO metal3 -10.0 -23.0
pin CP metal3 -10.0 -34.0
pin CN metal3 -10.0 -45.0
pin ISON metal3 0 3.89
pin ISOP metal3 0 4.69
pin SHN metal3 0 -7.11
pin SHP metal3 0 -6.31
pin SLN metal3 0 -18.11
pin SLP metal3 0 -17.31
pin A1N metal3 -6.0 -29.11
pin A1P metal3 -21.0 -28.31
pin B1N metal3 6.0 -29.11
pin B1P metal3 21.0 -28.31
pin A2N metal3 -6.0 -40.11
pin A2P metal3 -21.0 -39.31
pin B2N metal3 6.0 -40.11
pin B2P metal3 21.0 -39.31
pin VSS metal1 0 [expr {$bottom - 0.3}]
pin VDD metal2 0 [expr {$bottom - 1.6}]

select top cell
expand
save korbist_chopper_in
gds write korbist_chopper_in.gds

# KORBIST_CHOPPER_OUT
# The P half is drawn left of x = 0 and the N half is its mirror image. Rows from the bottom: the
# Metal3 bars, the switches, the gate buses, the Rf chains and the Crf array.
load korbist_chopper_out -quiet

# Demodulator, 4u NMOS; column 0 faces the outside
foreach {inst x} {XM1P -6 XM2P -3 XM2N 3 XM1N 6} {mos $inst nmos $x 0 4 1}
drop XM1P 0 1.2
drop XM2P 0 1.2
drop XM2N 1 1.2
drop XM1N 1 1.2
drop XM1P 1 -1.4
drop XM2N 0 -1.4
drop XM2P 1 -0.6
drop XM1N 0 -0.6
hwire metal3 1.2 -6.405 -3.105 0.2
hwire metal3 1.2 3.105 6.405 0.2
hwire metal3 -1.4 -22.6 2.895 0.2
hwire metal3 -0.6 -2.895 22.6 0.2
gate XM1P 4.2
gate XM1N 4.2
gate XM2P 3.4
gate XM2N 3.4
hwire metal3 4.2 -6.15 6.15
hwire metal3 3.4 -3.15 3.15

# Output isolation TGs, NMOS 1u and PMOS 2u
mos XMOPN nmos -32 0 1 1
mos XMOPP pmos -36 0 2 1
mos XMONN nmos 32 0 1 1
mos XMONP pmos 36 0 2 1
drop XMOPN 0 -0.215
drop XMOPP 0 -0.215
drop XMONN 1 -0.215
drop XMONP 1 -0.215
drop XMOPN 1 0.215
drop XMOPP 1 0.215
drop XMONN 0 0.215
drop XMONP 0 0.215
hwire metal3 -0.215 -38.0 -32.105 0.2
hwire metal3 -0.215 32.105 38.0 0.2
hwire metal3 0.215 -35.895 -9.9 0.2
hwire metal3 0.215 9.9 35.895 0.2
gate XMOPN 6.4
gate XMONN 6.4
gate XMOPP 7.2
gate XMONP 7.2
hwire metal3 6.4 -32.15 32.15
hwire metal3 7.2 -36.15 36.15

# Rails and ties
hwire metal1 5.3 -37.5 37.5 0.6
hwire metal1 -6.7 -37.5 37.5 0.6
foreach inst {XM1P XM2P XM2N XM1N XMOPN XMONN} {tie $inst 5.3}
foreach inst {XMOPP XMONP} {tie $inst -6.7}

# Rf, 2 MOhm per side as six rhigh segments of 122.5 um; DP enters at the outer segment, FP leaves the inner one
set xs {-10 -12.5 -15 -17.5 -20 -22.5}
lassign [resistor_chain XRFP [lreverse $xs] 74.24 0.5 122.5] rend rbot
resistor_chain XRFN [lreverse [mirrored $xs]] 74.24 0.5 122.5
foreach side {-1 1} {
    set outer [expr {22.5 * $side}]
    set inner [expr {10.0 * $side}]
    set bar [expr {$side < 0 ? -1.4 : -0.6}]
    vwire metal2 $outer $bar $rend
    via via2 $outer $bar
    vwire metal2 $inner 0.215 $rend
    via via2 $inner 0.215
    # ring ties
    hwire metal1 [expr {$rbot - 0.2}] [expr {$side * 9.0}] [expr {$side * 23.5}] 0.56
    vwire metal1 [expr {$side * 16.25}] 5.3 [expr {$rbot - 0.2}] 0.6
}

# Crf, four 57.74u cmim plates in a row: tops FP FN FN FP from the left, bottoms the other net
set side 57.74
set ycap 179.47
capacitor XCRF1 -93 $ycap $side
capacitor XCRF2 -31 $ycap $side
capacitor XCRF3 31 $ycap $side
capacitor XCRF4 93 $ycap $side
# FP: TopMetal1 bus above the array
hwire metal6 215 -95 95 4
foreach x {-93 93} {vwire metal6 $x [expr {$ycap + 20}] 215 4}
foreach x {-31 31} {
    vwire metal5 $x [expr {$ycap + 25}] 215 4
    via via5 $x 215 1.0
}
# FN: Metal5 bus below the array
hwire metal5 144 -95 95 4
foreach x {-93 93} {vwire metal5 $x 144 [expr {$ycap - 25}] 4}
foreach x {-31 31} {
    vwire metal6 $x 144 [expr {$ycap - 20}] 4
    via via5 $x 144 1.0
}
# Risers between the middle plates, one per side
foreach {x y} {-0.7 215 0.7 144} {
    set inner [expr {$x < 0 ? -10.0 : 10.0}]
    hwire metal3 $rend $inner $x 0.4
    via via2 $inner $rend
    via via3 $x $rend
    vwire metal4 $x $rend 215 0.6
    via via4 $x $y
}
via via5 -0.7 215 1.0

# Ports
pin OP metal3 -4.8 1.2
pin ON metal3 4.8 1.2
pin DP metal3 -15.0 -1.4
pin DN metal3 15.0 -0.6
pin OUTP metal3 -37.6 -0.215
pin OUTN metal3 37.6 -0.215
pin P1 metal3 0 4.2
pin P2 metal3 0 3.4
pin ISON metal3 -20 6.4
pin ISOP metal3 -20 7.2
pin VDD metal1 0 -6.7
pin VSS metal1 0 5.3

select top cell
expand
save korbist_chopper_out
gds write korbist_chopper_out.gds

# KORBIST_OTA
# Rows of devices from VDD down, each with a channel of Metal3 tracks below it, one track per net. A
# terminal leaves its device on a Metal3 bar and drops on Metal4 to its track, and the tracks of one
# net in different channels are joined by Metal5 risers beyond the ends of the rows. The P side is
# drawn left of x = 0 and the N side mirrors it; the latch detector sits at the right-hand end.
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load korbist_ota -quiet

proc channel {name top nets} {
    global tracks
    set y $top
    foreach net $nets {
        set tracks($name,$net) $y
        set y [expr {$y - 0.6}]
    }
    return [expr {$y + 0.6}]
}

# Metal patch around a lone via, up to the minimum area (M2.d to M4.d)
proc patch {layer x y {w 0.4} {h 0.4}} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Metal4 from (x, y) to the net's track, with Via3 at both ends
proc hook {name net x y} {
    global tracks reach
    set track $tracks($name,$net)
    via via3 $x $y
    vwire metal4 $x $y $track
    via via3 $x $track
    lappend reach($name,$net) $x
}

# Metal2 widened outwards from both strips of a narrow single-finger device, up to the minimum area
# (M2.d); half is the strips' half length
proc widen {inst half} {
    foreach side {0 1} sign {-1 1} {
        set x [expr {[column_x $inst $side] + $sign * 0.1}]
        set y [dict get $::dev($inst) cy]
        rect metal2 [expr {min($x, $x + $sign * 0.5)}] [expr {$y - $half}] [expr {max($x, $x + $sign * 0.5)}] [expr {$y + $half}]
    }
}

# The strips of a device narrower than 0.7 um come too close to the gate pads' Via1 landings for any
# Metal2 of their own (M2.b), so each gets one Via1 at its middle and Metal2 running outwards
proc strap {inst} {
    foreach side {0 1} sign {-1 1} {
        set x [column_x $inst $side]
        set y [dict get $::dev($inst) cy]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect metal2 [expr {min($x - $sign * 0.15, $x + $sign * 0.65)}] [expr {$y - 0.1}] [expr {max($x - $sign * 0.15, $x + $sign * 0.65)}] [expr {$y + 0.1}]
    }
}

# A source or drain terminal: Via2 on the strips of one side, a Metal3 bar out to x, and its hook
proc terminal {name inst side dy net x} {
    global dev
    set nf [dict get $dev($inst) nf]
    drop $inst $side $dy
    set first [column_x $inst $side]
    set last [column_x $inst [expr {$nf - ($nf + $side) % 2}]]
    set y [expr {[dict get $dev($inst) cy] + $dy}]
    hwire metal3 $y [expr {min($first, $x) - 0.15}] [expr {max($last, $x) + 0.15}] 0.2
    hook $name $net $x $y
}

# Via2 with its Metal2 and Metal3 patches, hooked to the net's track; Via1 below it when asked
proc landing {name net x y {from_metal1 0}} {
    if {$from_metal1} {via via1 $x $y}
    via via2 $x $y
    patch metal2 $x $y
    patch metal3 $x $y
    hook $name $net $x $y
}

# Via1 and Via2 below a guard ring, bridged to it on Metal1 clear of the bottom gate pad (M1.b)
proc body {name inst net x} {
    global dev
    set y [expr {[dict get $dev($inst) cy] - [dict get $dev($inst) hh] - 0.2}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    landing $name $net $x $y 1
}

# A device: {inst kind cx w nf l {net dx dy} {net dx dy} gate sign body}, with the terminals of side 0
# and side 1. The body is "rail" for a ring tied to the row's rail, or the net of a terminal, joined
# at that terminal's drop.
proc row_half {devices} {
    set hh 0
    foreach spec $devices {set hh [expr {max($hh, [lindex $spec 3] / 2.0 + 0.59)}]}
    return $hh
}

proc device_row {name top rail devices} {
    set cy [expr {$top - [row_half $devices]}]
    set pads [expr {$top + 0.5}]
    foreach spec $devices {
        lassign $spec inst kind cx w nf l first second gnet sign bnet
        mos $inst $kind $cx $cy $w $nf $l
        foreach side {0 1} term [list $first $second] {
            lassign $term net dx dy
            terminal $name $inst $side $dy $net [expr {$cx + $dx}]
        }
        set x [gate $inst $pads $sign]
        patch metal3 $x $pads 0.5 0.3
        hook $name $gnet $x $pads
        if {$bnet eq "rail"} {
            tie $inst $rail
            continue
        }
        foreach term [list $first $second] {
            lassign $term net dx
            if {$net eq $bnet} {
                body $name $inst $net [expr {$cx + $dx}]
                break
            }
        }
    }
}

# The N-side twin of a P-side device; the mirror image swaps the sides of an odd finger count
proc twin {spec inst cx first second gnet bnet} {
    lassign $spec - kind - w nf l p n - sign
    set p [list $first [expr {-[lindex $p 1]}] [lindex $p 2]]
    set n [list $second [expr {-[lindex $n 1]}] [lindex $n 2]]
    if {$nf % 2} {lassign [list $n $p] p n}
    return [list $inst $kind $cx $w $nf $l $p $n $gnet [expr {-$sign}] $bnet]
}

proc pairs {list} {
    set rows {}
    foreach {left right} $list {lappend rows $left [twin $left {*}$right]}
    return $rows
}

# Via1 to Via4 at one point, for a Metal1 rail
proc stack {x y} {
    for {set k 1} {$k <= 4} {incr k} {via via$k $x $y}
    patch metal2 $x $y
    patch metal3 $x $y
    patch metal4 $x $y 0.5 0.3
}

# Places one row and its channel below; returns the top of the next row
proc build {name top rail nets devices} {
    set bottom [expr {$top - 2.0 * [row_half $devices]}]
    set last [channel $name [expr {$bottom - 2.0}] $nets]
    device_row $name $top $rail $devices
    return [expr {$last - 2.0}]
}

# ROW 1, VBP CURRENT SOURCES
# Tail units, stage-2 and CMFB sources and the latch detector, all in VDD wells. The two tail units
# that stay on in test mode are nearest the axis.
set top 0.0
set vdd_rails [list [expr {$top + 1.0}]]
# Six mirrored pairs of 1u tail units at a 5 um pitch; the first pair drains to TAIL, the rest to TSW
set units {}
for {set k 1} {$k <= 6} {incr k} {
    set drain [expr {$k == 1 ? "TAIL" : "TSW"}]
    lappend units [list XMT[expr {2 * $k - 1}] pmos [expr {-5 * $k}] 1 1 2 {VDD -0.7 0} [list $drain 0.7 0] VBP 1 rail]
    lappend units [list XMT[expr {2 * $k}] [expr {5 * $k}] VDD $drain VBP rail]
}
set row [pairs [concat $units {
    {XMPP1 pmos -35 2 1 2 {VDD -0.7 0} {OUTP 0.7 0} VBP 1 rail} {XMPN1 35 VDD OUTN VBP rail}
    {XMPP2 pmos -40 2 1 2 {VDD -0.7 0} {OUTP 0.7 0} VBP 1 rail} {XMPN2 40 VDD OUTN VBP rail}
    {XMPP3 pmos -45 2 1 2 {VDD -0.7 0} {OUTP 0.7 0} VBP 1 rail} {XMPN3 45 VDD OUTN VBP rail}
    {XMPP4 pmos -50 2 1 2 {VDD -0.7 0} {OUTP 0.7 0} VBP 1 rail} {XMPN4 50 VDD OUTN VBP rail}
    {XMTA1 pmos -55 1 1 2 {VDD -0.7 0} {SA1 0.7 0} VBP 1 rail} {XMTB1 55 VDD SB1 VBP rail}
    {XMTA2 pmos -60 1 1 2 {VDD -0.7 0} {SA2 0.7 0} VBP 1 rail} {XMTB2 60 VDD SB2 VBP rail}
}]]
lappend row {XMTS pmos 0 2 1 0.13 {TSW -0.6 0.25} {TAIL 0.6 -0.25} TEST 1 rail}
lappend row {XMLU1 pmos 65 2 1 2 {VDD -0.7 0} {LATN 0.7 0} VBP 1 rail}
lappend row {XMLU2 pmos 70 0.75 1 2 {VDD -0.7 0} {LH 0.7 0} VBP 1 rail}
# The 0.5u hold switch has room for its bars only side by side, 0.21 um apart (M3.b)
lappend row {XMLH pmos 75 0.5 1 0.13 {LH -0.6 0} {LATN 0.6 0} LATCH 1 rail}
set top [build C1 $top [lindex $vdd_rails 0] {VDD TSW TAIL VBP TEST OUTP OUTN SA1 SA2 SB1 SB2 LATN LH LATCH} $row]
widen XMLU2 0.285
strap XMLH

# ROWS 2A AND 2B, INPUT PAIR
# 5-finger units, A B B A over B A A B between dummies, so both devices share one centroid. The
# dummies are shorted to VDD.
proc pair_row {prefix pattern} {
    set unit 46.5
    set specs {}
    set x [expr {-2.5 * $unit}]
    set k 0
    foreach letter $pattern {
        set gnet [dict get {A INP B INN D VDD} $letter]
        set drain [dict get {A DP B DN D VDD} $letter]
        lassign [expr {$letter eq "D" ? {VDD rail} : {TAIL TAIL}}] source bnet
        if {$x < 0} {
            lappend specs [list ${prefix}_$letter$k pmos $x 10 5 8 [list $source -3 2.5] [list $drain 3 -2.5] $gnet 1 $bnet]
        } else {
            lappend specs [list ${prefix}_$letter$k pmos $x 10 5 8 [list $drain -3 -2.5] [list $source 3 2.5] $gnet -1 $bnet]
        }
        set x [expr {$x + $unit}]
        incr k
    }
    return $specs
}
foreach {name pattern} {C2a {D A B B A D} C2b {D B A A B D}} {
    lappend vdd_rails [expr {$top + 1.0}]
    set top [build $name $top [lindex $vdd_rails end] {VDD TAIL DP DN INP INN} [pair_row XMI$name $pattern]]
}

# ROW 3, SWITCHES, CASCODES AND CMFB PAIRS
# Wells on their own nets, 3 um apart or more (NW.b1)
set row [pairs {
    {XMKA pmos -2.89 16 1 0.5 {SA -1.0 2} {LDA 1.0 -2} VKC 1 SA} {XMKB 2.89 SB LDB VKC SB}
    {XMTAP pmos -8.30 16 1 0.13 {DP -0.6 2} {SA 0.6 -2} LSAN 1 DP} {XMTAN 8.30 DN SB LSAN DN}
    {XMTBP pmos -13.34 16 1 0.13 {DP -0.6 2} {SB 0.6 -2} LSBN 1 DP} {XMTBN 13.34 DN SA LSBN DN}
    {XMCA1 pmos -19.06 1 1 2 {SA1 -0.7 0} {VCF 0.7 0} OUTP 1 SA1} {XMCB1 19.06 SB1 VCF OUTN SB1}
    {XMCA2 pmos -25.46 1 1 2 {SA2 -0.7 0} {CMS 0.7 0} VOCM 1 SA2} {XMCB2 25.46 SB2 CMS VOCM SB2}
    {XMCP pmos -33.36 5 1 5 {ZP -0.7 0} {ZP 0.7 0} AP 1 ZP} {XMCN 33.36 ZN ZN AN ZN}
}]
set top [build C3 $top {} {DP DN SA SB LDA LDB SA1 SA2 SB1 SB2 LSAN LSBN VCF OUTP ZP VOCM AP VKC AN CMS ZN OUTN} $row]

# ROW 4A, UPPER LOADS, LOAD SWAP AND STAGE 2
# Every device keeps the schematic's finger count and finger width, because the finger width sets the
# threshold (design notes, Layout). Each load's fixed finger sits next to the axis and its five switched
# fingers beyond it, mirrored about the axis, with a dummy finger shorted to VSS at the outer end.
set row [pairs {
    {XMLAT nmos -3.45 5.4 1 4 {LA -0.7 0} {LDA 0.7 0} VCF 1 rail} {XMLBT 3.45 LB LDB VCF rail}
    {XMLATS nmos -19.1 5.4 5 4 {LAS -2.19 1.0} {LDAS 2.19 -1.0} VCF 1 rail} {XMLBTS 19.1 LBS LDBS VCF rail}
    {XMLTD0 nmos -34.75 5.4 1 4 {VSS -0.7 0} {VSS 0.7 0} VSS 1 rail} {XMLTD1 34.75 VSS VSS VSS rail}
    {XMQA nmos -40.5 1 1 0.13 {LDAS -0.6 0.15} {LDA 0.6 -0.15} TESTB 1 rail} {XMQB 40.5 LDBS LDB TESTB rail}
    {XMSAP nmos -43.53 1 1 0.13 {LDA -0.6 0.15} {AP 1.2 -0.15} LSA 1 rail} {XMSAN 43.53 LDB AN LSA rail}
    {XMSBP nmos -46.56 1 1 0.13 {LDB -0.6 0.15} {AP 1.2 -0.15} LSB 1 rail} {XMSBN 46.56 LDA AN LSB rail}
    {XMOPT nmos -52.1 24 1 1 {SP -1.0 3} {OUTP 1.0 -3} AP 1 rail} {XMONT 52.1 SN OUTN AN rail}
    {XMOPB nmos -59.6 3 1 4 {VSS -0.7 0} {SP 0.7 0} AP 1 rail} {XMONB 59.6 VSS SN AN rail}
}]
set vss_rails [list [expr {$top - 2.0 * [row_half $row] - 1.0}]]
set top [build C4a $top [lindex $vss_rails end] {LSA LSB LDA LDB LDAS LDBS LA LB LAS LBS VCF TESTB OUTP SP AP VSS AN SN OUTN} $row]

# ROW 4B, LOWER LOADS, CMFB DIODE AND LATCH MIRROR
# The lower devices mirror the upper ones; the CMFB diode has two fingers of the loads' size
set row [pairs {
    {XMLAB nmos -5.5 1.35 1 8 {VSS -0.7 0} {LA 0.7 0} VCF 1 rail} {XMLBB 5.5 VSS LB VCF rail}
    {XMLABS nmos -33.0 1.35 5 8 {VSS -4.19 0.3} {LAS 4.19 -0.3} VCF 1 rail} {XMLBBS 33.0 VSS LBS VCF rail}
    {XMLBD0 nmos -65.5 1.35 1 8 {VSS -0.7 0} {VSS 0.7 0} VSS 1 rail} {XMLBD1 65.5 VSS VSS VSS rail}
}]
lappend row {XMDCB nmos -81.0 1.35 2 8 {VSS -4.19 0.3} {LC -1.0 -0.3} VCF 1 rail}
lappend row {XMDCT nmos 76.0 5.4 2 4 {LC -2.19 1.0} {VCF -1.0 -1.0} VCF 1 rail}
lappend row {XMLS nmos 86.0 1 1 4 {VSS -0.7 0} {CMS 0.7 0} CMS 1 rail}
lappend row {XMLM nmos 93.0 1 1 4 {VSS -0.7 0} {LATN 0.7 0} CMS 1 rail}
lappend vss_rails [expr {$top - 2.0 * [row_half $row] - 1.0}]
set top [build C4b $top [lindex $vss_rails end] {VSS VCF LA LB LAS LBS LC CMS LATN} $row]

# ROW 5, RESISTORS, CAPACITORS AND INVERTERS
# rhigh and rppd as straight segments in series. The bias divider's 1 MOhm units (b = 2 in the
# schematic, three legs of 122u) are three 122.785 um segments each, the legs plus their bends.
set rk 122.785
set rd 122.665
set rz 80.0
set base [expr {$top - $rk - 1.98}]
channel C5 [expr {$base - 2.0}] {LATN LATCH LSA LSB LSAN LSBN VDD SA2 SB2 VKC OUTP ZP SA1 AP VSS AN SB1 ZN OUTN}

proc segments {from count} {
    set xs {}
    for {set k 0} {$k < $count} {incr k} {lappend xs [expr {$from + 2.5 * $k}]}
    return $xs
}
proc chain {prefix xs length model} {
    global base
    return [resistor_chain $prefix $xs [expr {$base + $length / 2.0 + 0.99}] 0.5 $length $model]
}
# Hooks a chain end: Via2 on the end's Metal2 pad
proc end_hook {net x y} {landing C5 $net $x $y}

set low [expr {$base + 0.75}]
chain XRKA [segments -21.25 15] $rk rhigh
chain XRKB [segments 16.25 3] $rk rhigh
set high [expr {$base + $rk + 1.98 - 0.75}]
end_hook VDD -21.25 $low
end_hook VKC 13.75 $high
end_hook VKC 16.25 $low
end_hook VSS 21.25 $high
foreach {side prefix first second} {-1 XRDA SA1 SA2 1 XRDB SB1 SB2} {
    set xs [lmap k {0 1 2 3 4 5 6 7 8 9 10 11} {expr {$side * (26.25 + 2.5 * $k)}}]
    chain $prefix $xs $rd rhigh
    end_hook $first [lindex $xs 0] $low
    end_hook $second [lindex $xs end] $low
}
foreach {side prefix first second} {-1 XRZP OUTP ZP 1 XRZN OUTN ZN} {
    set xs [list [expr {$side * 56.25}] [expr {$side * 58.75}]]
    chain $prefix $xs $rz rppd
    end_hook $first [lindex $xs 0] $low
    end_hook $second [lindex $xs 1] $low
}
# substrate rail along the rings' bottom edges
set resistor_rail [expr {$base - 0.2}]
lappend vss_rails $resistor_rail

# Cc and the latch's delay capacitor. The bottom plate leaves on Metal5 and the top plate on TopMetal1,
# both downwards to Via4 beside the plate.
proc mim {inst cx cy side top bottom} {
    capacitor $inst $cx $cy $side
    set half [expr {$side / 2.0 + 0.6}]
    set edge [expr {$cy - $half}]
    vwire metal5 [expr {$cx - 3}] [expr {$edge + 0.5}] [expr {$edge - 1.2}] 0.6
    via via4 [expr {$cx - 3}] [expr {$edge - 1.0}]
    patch metal3 [expr {$cx - 3}] [expr {$edge - 1.0}]
    hook C5 $bottom [expr {$cx - 3}] [expr {$edge - 1.0}]
    vwire metal6 [expr {$cx + 3}] $cy [expr {$edge - 3.6}] 2.0
    via via5 [expr {$cx + 3}] [expr {$edge - 2.6}] 1.0
    via via4 [expr {$cx + 3}] [expr {$edge - 2.6}]
    patch metal3 [expr {$cx + 3}] [expr {$edge - 2.6}]
    hook C5 $top [expr {$cx + 3}] [expr {$edge - 2.6}]
}
set ycap [expr {$base + 22}]
mim XCCP -68 $ycap 10.5 ZP AP
mim XCCN 68 $ycap 10.5 ZN AN
mim XCLAT 90 $ycap 18.26 LATN VSS

# Kit inverters; rails carried out to the right on Metal1 for their hooks
proc inverter {inst x y out in} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell sg13g2_inv_1
    identify $inst
    rect metal1 [expr {$x + 1.44}] [expr {$y - 0.18}] [expr {$x + 2.4}] [expr {$y + 0.18}]
    rect metal1 [expr {$x + 1.44}] [expr {$y + 3.6}] [expr {$x + 3.2}] [expr {$y + 3.96}]
    foreach {net dx dy} [list $in 0.47 1.685 $out 0.97 2.9 VSS 2.1 0.0 VDD 2.9 3.78] {
        landing C5 $net [expr {$x + $dx}] [expr {$y + $dy}] 1
    }
}
inverter XILSA -76 [expr {$base + 1.5}] LSAN LSA
inverter XILSB 74.56 [expr {$base + 1.5}] LSBN LSB
inverter XILAT 95 [expr {$base + 1.5}] LATCH LATN

# RISERS AND TRACKS
# One Metal5 riser per net and side, with twins at equal distances from the axis. Nets of the input
# pair's channels rise beyond the pair's rows, and most others closer in, beyond the other rows, 0.8 um
# apart, the swap controls innermost and VSS between them and the bias nets. The compensation nets
# rise at chosen gaps among the devices, clear of every drop in their channels: beside their
# neighbours on the outer risers they picked up 100 fF each, 38 fF of it between AP and ZP, in
# parallel with Cc. The supplies also take the Metal1 rails at their risers.
proc riser {net x rails} {
    global tracks reach
    set ys $rails
    foreach key [array names tracks *,$net] {
        set y $tracks($key)
        via via3 $x $y
        via via4 $x $y
        patch metal4 $x $y 0.5 0.3
        lappend reach($key) $x
        lappend ys $y
    }
    foreach y $rails {stack $x $y}
    vwire metal5 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
}
foreach {net x} {ZP -45.0 AP -49.1 OUTP -57.5 ZN 45.0 AN 49.1 OUTN 57.5} {
    set riser_x($net,[expr {$x < 0 ? -1 : 1}]) $x
    riser $net $x {}
}
foreach {edge side nets} {
    142.0 -1 {VDD TAIL DP INP}
    142.0 1 {VDD TAIL DN INN}
    102.0 -1 {LSA LSAN LSBN VSS VCF LA LAS LDA SA1 SA2 CMS VKC}
    102.0 1 {LSB LSAN LSBN VSS VCF LB LBS LDB SB1 SB2 CMS VKC LATN LATCH}
} {
    set k 0
    foreach net $nets {
        set x [expr {$side * ($edge + 0.8 * $k)}]
        set riser_x($net,$side) $x
        set rails [expr {$net eq "VDD" ? $vdd_rails : $net eq "VSS" ? $vss_rails : {}}]
        riser $net $x $rails
        incr k
    }
}
foreach y $vdd_rails {hwire metal1 $y $riser_x(VDD,-1) $riser_x(VDD,1) 0.4}
foreach y [lrange $vss_rails 0 end-1] {hwire metal1 $y $riser_x(VSS,-1) $riser_x(VSS,1) 0.4}
hwire metal1 $resistor_rail $riser_x(VSS,-1) $riser_x(VSS,1) 0.56

foreach key [array names reach] {
    set xs $reach($key)
    hwire metal3 $tracks($key) [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] 0.2
}

# Ports
foreach {net side} {VDD -1 VSS -1 INP -1 OUTP -1 LSA -1 INN 1 OUTN 1 LSB 1 LATCH 1} {
    set key [lindex [array names tracks *,$net] 0]
    pin $net metal5 $riser_x($net,$side) $tracks($key)
}
# TEST drives one gate here, so its track is lengthened to the minimum area (M3.d)
hwire metal3 $tracks(C1,TEST) -1.0 1.0 0.2
foreach {net name} {VBP C1 TEST C1 VOCM C3 TESTB C4a} {
    set key $name,$net
    pin $net metal3 [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.1}] $tracks($key)
}

select top cell
expand
save korbist_ota
gds write korbist_ota.gds

quit -noprompt
