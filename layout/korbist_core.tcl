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

proc mos {inst kind cx cy w nf} {
    global dev
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$kind $inst w $w l 0.13 nf $nf m 1 guard 1 conn_gates 1
    lassign [instance list abutment $inst] x1 y1 x2 y2
    set hw [expr {($x2 - $x1) / 2.0}]
    set hh [expr {($y2 - $y1) / 2.0}]
    select cell $inst
    shift [expr {$cx - $hw}] [expr {$cy - $hh}]
    select clear
    set dev($inst) [dict create cx $cx cy $cy w $w nf $nf hw $hw hh $hh kind $kind]

    # A lone bottom gate pad is under the Metal2 minimum area (M2.d)
    if {$nf == 1} {vwire metal2 $cx [expr {$cy - $w / 2.0 - 0.2}] [expr {$cy - $w / 2.0 - 0.9}]}
}

proc column_x {inst j} {
    global dev
    dict with dev($inst) {return [expr {$cx + ($j - $nf / 2.0) * 0.51}]}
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

# Takes the joined gates up to a Metal3 bus at y
proc gate {inst y} {
    global dev
    dict with dev($inst) {
        # on a finger's gate stub, not between two of them
        set x [expr {$cx + ($nf % 2 ? 0.0 : 0.255)}]
        vwire metal2 $x [expr {$cy + $w / 2.0 + 0.2}] $y
        via via2 $x $y
    }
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
proc resistor_chain {prefix xs cy w l} {
    set k 0
    foreach x $xs {
        box 0 0 0 0
        magic::gencell sg13g2::rhigh $prefix$k w $w l $l m 1 bar 0 guard 1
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

# COMMON-CENTROID PAIR AND INTERDIGITATED PAIR
# Ready for the OTA. A centroid row places A B B A (dummies D at both ends), an interdigitated row
# places A B A B ...; each unit is one generated device, named PREFIX_A0, PREFIX_B0 and so on.
proc unit_row {prefix kind pattern cx cy w nf pitch} {
    set x [expr {$cx - ([llength $pattern] - 1) * $pitch / 2.0}]
    set count [dict create A 0 B 0 D 0]
    set placed {}
    foreach letter $pattern {
        set name ${prefix}_$letter[dict get $count $letter]
        dict incr count $letter
        mos $name $kind $x $cy $w $nf
        lappend placed $name
        set x [expr {$x + $pitch}]
    }
    return $placed
}
proc centroid_pair {prefix kind cx cy w nf pitch {units 2}} {
    set half [lrepeat [expr {$units / 2}] A B]
    return [unit_row $prefix $kind [concat D $half [lreverse $half] D] $cx $cy $w $nf $pitch]
}
proc interdigitated_pair {prefix kind cx cy w nf pitch {units 2}} {
    return [unit_row $prefix $kind [concat D [lrepeat $units A B] D] $cx $cy $w $nf $pitch]
}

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

quit -noprompt
