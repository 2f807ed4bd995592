# ------------------------------------------------------------------------------
# bitcell.tcl      madkeep 10T bitcell and its 16 x 16 array
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

# These must equal spice/bitcell.spice, which LVS holds them to.
set sizes {
    M1   sky130_fd_pr__pfet_01v8_hvt   0.42  0.35
    M2   sky130_fd_pr__nfet_01v8_lvt   0.42  0.15
    M3   sky130_fd_pr__pfet_01v8_hvt   0.42  0.35
    M4   sky130_fd_pr__nfet_01v8_lvt   0.42  0.15
    M5   sky130_fd_pr__nfet_01v8       0.42  0.15
    M6   sky130_fd_pr__pfet_01v8       0.42  0.15
    M7   sky130_fd_pr__nfet_01v8       0.42  0.15
    M8   sky130_fd_pr__pfet_01v8_hvt   0.42  0.35
    M9   sky130_fd_pr__nfet_01v8       0.42  0.15
    M10  sky130_fd_pr__nfet_01v8       0.42  0.15
}

set ports   {bl wl wlb was wasb ras vdd vvss vss}
set outdir  build/layout
file mkdir $outdir
set rows    16
set columns 16

# ------------------------------------------------------------------------------
# Placement rules (um)
# ------------------------------------------------------------------------------

# gate edge to diffusion end, and to the centre of its contact
set diff_end      0.29
set contact_step  0.145
set diff_space    0.28
set well_margin   0.18
set nmos_to_well  0.34
set lvt_to_hvt    0.74
set gate_to_pc_n  0.275
set gate_to_pc_p  0.32
set line_pitch    0.34
set rail_width    0.23
set edge_rail     0.30
set edge_contact  0.18
set m1_space      0.14

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# li to metal1; a contact on a rail takes the rail as its pad
proc mcon {x y {pad 1}} {
    square mcon $x $y 0.085
    if {$pad} {
        square m1 $x $y 0.16
    }
}

# metal1 to metal2, with the metal2 pad drawn long in x to suit horizontal lines
proc via1 {x y} {
    square via1 $x $y 0.13
    square m1 $x $y 0.16
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    square via2 $x $y 0.14
    square m2 $x $y 0.19
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc gate_type {model} {
    return [dict get {
        sky130_fd_pr__nfet_01v8      nfet
        sky130_fd_pr__nfet_01v8_lvt  nfetlvt
        sky130_fd_pr__pfet_01v8      pfet
        sky130_fd_pr__pfet_01v8_lvt  pfetlvt
        sky130_fd_pr__pfet_01v8_hvt  pfethvt
    } $model]
}

# Draw one device with the kit generator in its own cell and return the
# cell with the left edge and the vertical centre of its gates.
proc device {name top bottom {fingers 1}} {
    global sizes
    set index [lsearch -exact $sizes $name]
    lassign [lrange $sizes [expr {$index + 1}] [expr {$index + 3}]] model w l
    set cell bitcell_[string tolower $name]
    load $cell
    box values 0 0 0 0
    set params [dict merge [sky130::${model}_defaults] [dict create \
        w $w l $l nf $fingers m 1 guard 0 topc $top botc $bottom \
        viasrc 0 viadrn 0 viagate 0]]
    # Stagger the gate contacts of a multi-finger device at any length
    if {$fingers > 1} {
        dict set params min_allc 10
    }
    sky130::${model}_draw $params
    select top cell
    select clear
    select area [gate_type $model]
    lassign [lmap value [select bbox] {magic::i2u $value}] x1 y1 x2 y2
    select clear
    return [list $cell $x1 [expr {($y1 + $y2) / 2.0}]]
}

# Place a device with its first gate centred at (x, y)
proc place {name x y top bottom {fingers 1}} {
    lassign [device $name $top $bottom $fingers] cell gx1 gy
    set gx [expr {$gx1 + [size $name l] / 2.0}]
    load bitcell_draft
    box values 0 0 0 0
    getcell $cell child 0 0 parent [expr {$x - $gx}]um [expr {$y - $gy}]um
}

proc size {name what} {
    global sizes
    set index [lsearch -exact $sizes $name]
    set offset [dict get {model 1 w 2 l 3} $what]
    return [lindex $sizes [expr {$index + $offset}]]
}

proc half {name} {
    global diff_end
    return [expr {[size $name l] / 2.0 + $diff_end}]
}

# half height of the li on a diffusion contact
proc pad {name} {
    return [expr {[size $name w] / 2.0 + 0.02}]
}

proc contact {name side} {
    global contact_step
    set offset [expr {[size $name l] / 2.0 + $contact_step}]
    return [expr {$side eq "left" ? -$offset : $offset}]
}

proc max {args} {
    return [tcl::mathfunc::max {*}$args]
}

proc label_on {layer name x1 y1 x2 y2} {
    global ports
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    set index [lsearch -exact $ports $name]
    if {$index >= 0} {
        port make [expr {$index + 1}]
    }
}

snap internal

# ------------------------------------------------------------------------------
# Columns along the row
# ------------------------------------------------------------------------------

# Columns hold, in order: the two inverters (M1/M2, M3/M4), loop gate T1
# (M6 over M5), access gate T2 (M8 over M7) and the read stack (M9, M10)
set halfP1 [half M1]
set halfN1 [half M2]
set halfP2 [half M3]
set halfN2 [half M4]

set x1 [expr {$well_margin + $halfP1}]
set x2 [expr {$x1 + [max [expr {$halfP1 + $halfP2}] [expr {$halfN1 + $halfN2}]] + $diff_space}]
set x3 [expr {$x2 + [max [expr {$halfP2 + [half M6]}] [expr {$halfN2 + [half M5]}]] + $diff_space}]
set x4 [expr {$x3 + [max [expr {[half M6] + [half M8]}] [expr {[half M5] + [half M7]}]] + $diff_space}]

# M9 and M10 are drawn as one two-finger device sharing node r, so the
# generator staggers their gate contacts and widens the finger pitch.
foreach what {model w l} {
    if {[size M9 $what] ne [size M10 $what]} {
        puts stderr "bitcell: M9 and M10 must be alike, they are drawn as one device"
        exit 1
    }
}
set stack_step [expr {[max [size M9 l] 0.185] / 2.0 + $contact_step}]
set x9   [expr {$x4 + [half M7] + $diff_space + $stack_step + 0.145}]
set x10  [expr {$x9 + 2 * $stack_step}]
set xr   [expr {$x9 + $stack_step}]
set xvss [expr {$x10 + $stack_step}]
set width [expr {$xvss + 0.145 + $diff_space / 2.0}]

# ------------------------------------------------------------------------------
# Tracks along the column
# ------------------------------------------------------------------------------

set wN [max [size M2 w] [size M4 w] [size M5 w] [size M7 w] [size M9 w] [size M10 w]]
set wP [max [size M1 w] [size M3 w] [size M6 w] [size M8 w]]

# Rows are mirrored onto each other, so contacts on the outer rails keep half
# their spacing from the cell edge. VVSS runs in metal2 with the row lines,
# so that the NMOS gate contacts can sit just above the VSS rail.
set y_vss   $edge_contact
set y_vvss  [expr {$edge_rail + $m1_space + 0.16}]
set y_lines $y_vvss
set n_bottom [expr {$y_lines + $gate_to_pc_n}]
set n_top    [expr {$n_bottom + $wN}]
set y_gate   [expr {$n_top + $gate_to_pc_n}]
set y_qb     [max $y_gate [expr {$y_lines + 3 * $line_pitch + 0.16 + $m1_space + 0.07}]]
# The generator wells the PMOS poly ends too, and the inverter gate contact
# sits between the rows; lvt and hvt gates in one column need more room still.
set n_to_p [max [expr {$nmos_to_well + $well_margin + 0.13}] [expr {$gate_to_pc_n + 0.32}]]
foreach {n p} {M2 M1 M4 M3} {
    if {[string match *lvt [size $n model]] && [string match *hvt [size $p model]]} {
        set n_to_p [max $n_to_p $lvt_to_hvt]
    }
}
set y_p      [max [expr {$n_top + $n_to_p + $wP / 2.0}] \
                  [expr {$y_qb + 0.07 + $m1_space + 0.16}]]
set p_bottom [expr {$y_p - $wP / 2.0}]
set p_top    [expr {$y_p + $wP / 2.0}]
set y_top    [expr {$p_top + $gate_to_pc_p}]
set height   [expr {$y_top + $line_pitch + 0.16 + $m1_space + $edge_rail}]
set y_vdd    [expr {$height - $edge_contact}]

# NMOS sit on a common bottom edge, PMOS under a common top edge, so that
# their outer gate contacts line up whatever their widths.
proc ny {name} {
    global n_bottom
    return [expr {$n_bottom + [size $name w] / 2.0}]
}

proc py {name} {
    global p_top
    return [expr {$p_top - [size $name w] / 2.0}]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Both inverters are the same drawing moved along the row: source on the
# left, drain on the right, gate contact above the NMOS.
load bitcell_draft
foreach {p n x} [list M1 M2 $x1 M3 M4 $x2] {
    place $p $x [py $p] 0 0
    place $n $x [ny $n] 1 0
}

place M6  $x3  [py M6]  1 0
place M5  $x3  [ny M5]  0 1
place M8  $x4  [py M8]  1 0
place M7  $x4  [ny M7]  0 1
place M9  $x9  [ny M9]  0 1 2

flatten bitcell
load bitcell

# ------------------------------------------------------------------------------
# Wells, taps and rails
# ------------------------------------------------------------------------------

set well_bottom [expr {$p_bottom - $well_margin}]
rect nwell 0 $well_bottom $width $height

rect m1 0 0 $width $edge_rail
rect m2 0 [expr {$y_vvss - 0.07}] $width [expr {$y_vvss + 0.07}]
rect m1 0 [expr {$height - $edge_rail}] $width $height

rect li [expr {$xvss - 0.085}] [expr {$y_vss - 0.085}] [expr {$xvss + 0.085}] [ny M10]
mcon $xvss $y_vss 0

# Substrate tap under the VSS rail, between the inverters, away from the
# NMOS gate contacts; its implant must stay inside the cell
set x_ptap [expr {($x1 + $x2) / 2.0}]
set y_ptap 0.35
square psd $x_ptap $y_ptap 0.205
square psc $x_ptap $y_ptap 0.085
rect li [expr {$x_ptap - 0.085}] [expr {$y_vss - 0.085}] [expr {$x_ptap + 0.085}] [expr {$y_ptap + 0.165}]
mcon $x_ptap $y_vss 0

# Well tap under the VDD rail, clear of the well edge
set x_ntap [expr {$width - 0.5}]
set y_ntap [expr {$height - $well_margin - 0.205}]
square nsd $x_ntap $y_ntap 0.205
square nsc $x_ntap $y_ntap 0.085
rect li [expr {$x_ntap - 0.085}] [expr {$y_ntap - 0.165}] [expr {$x_ntap + 0.085}] [expr {$y_vdd + 0.085}]
mcon $x_ntap $y_vdd 0

# ------------------------------------------------------------------------------
# Inverters
# ------------------------------------------------------------------------------

# Each output strap runs up clear of its own gate contact
foreach {p n x} [list M1 M2 $x1 M3 M4 $x2] {
    set ps [expr {$x + [contact $p left]}]
    set ns [expr {$x + [contact $n left]}]
    set pd [expr {$x + [contact $p right]}]
    set nd [expr {$x + [contact $n right]}]
    set strap [expr {[max $pd $nd] + 0.21}]

    rect li [expr {$ps - 0.085}] [py $p] [expr {$ps + 0.085}] [expr {$y_vdd + 0.085}]
    mcon $ps $y_vdd 0
    rect li [expr {$ns - 0.085}] [expr {$y_vvss - 0.085}] [expr {$ns + 0.085}] [ny $n]
    mcon $ns $y_vvss
    via1 $ns $y_vvss

    rect li [expr {$nd - 0.085}] [expr {[ny $n] - [pad $n]}] [expr {$strap + 0.085}] [expr {[ny $n] + [pad $n]}]
    rect li [expr {$pd - 0.085}] [expr {[py $p] - [pad $p]}] [expr {$strap + 0.085}] [expr {[py $p] + [pad $p]}]
    rect li [expr {$strap - 0.085}] [ny $n] [expr {$strap + 0.085}] [py $p]

    # poly from the NMOS gate contact up into the PMOS gate
    set lp [expr {[size $p l] / 2.0}]
    set gate_pc [expr {$n_bottom + [size $n w] + $gate_to_pc_n}]
    rect poly [expr {$x - $lp}] $gate_pc [expr {$x + $lp}] [expr {[py $p] - [size $p w] / 2.0}]
    mcon $x $gate_pc
    set strap_$p $strap
}

# ------------------------------------------------------------------------------
# Storage nodes
# ------------------------------------------------------------------------------

# qb: INV1 output to the INV2 gate in li, then on to M10 in metal1
set gate_pc1 [expr {$n_bottom + [size M2 w] + $gate_to_pc_n}]
set gate_pc2 [expr {$n_bottom + [size M4 w] + $gate_to_pc_n}]
set gate_pc10 [expr {$n_bottom + [size M10 w] + $gate_to_pc_n}]
rect li [expr {$strap_M1 - 0.085}] [expr {$gate_pc2 - 0.085}] $x2 [expr {$gate_pc2 + 0.085}]
rect m1 [expr {$x2 - 0.16}] [expr {$y_qb - 0.07}] [expr {$x10 + 0.16}] [expr {$y_qb + 0.07}]
rect m1 [expr {$x2 - 0.16}] [expr {min($gate_pc2, $y_qb) - 0.16}] [expr {$x2 + 0.16}] [expr {max($gate_pc2, $y_qb) + 0.07}]
rect m1 [expr {$x10 - 0.16}] [expr {min($gate_pc10, $y_qb) - 0.16}] [expr {$x10 + 0.16}] [expr {max($gate_pc10, $y_qb) + 0.07}]
mcon $x10 $gate_pc10

# qx: INV2 output joins the left side of T1 at both diffusion levels
set qx_left [expr {$x3 + [contact M5 left]}]
set qx_left_p [expr {$x3 + [contact M6 left]}]
rect li $strap_M3 [expr {[ny M5] - [pad M5]}] [expr {$qx_left + 0.085}] [expr {[ny M5] + [pad M5]}]
rect li $strap_M3 [expr {[py M6] - [pad M6]}] [expr {$qx_left_p + 0.085}] [expr {[py M6] + [pad M6]}]

# q: T1 right side, T2 left side, and back to the INV1 gate in metal1
set q_n [expr {$x3 + [contact M5 right]}]
set q_p [expr {$x3 + [contact M6 right]}]
set q_n2 [expr {$x4 + [contact M7 left]}]
set q_p2 [expr {$x4 + [contact M8 left]}]
rect li [expr {min($q_n, $q_p) - 0.085}] [ny M5] [expr {max($q_n, $q_p) + 0.085}] [py M6]
rect li [expr {$q_n - 0.085}] [expr {[ny M5] - [pad M5]}] [expr {$q_n2 + 0.085}] [expr {[ny M5] + [pad M5]}]
rect li [expr {$q_p - 0.085}] [expr {[py M6] - [pad M6]}] [expr {$q_p2 + 0.085}] [expr {[py M6] + [pad M6]}]
mcon $q_p $y_p
rect m1 [expr {$x1 - 0.07}] [expr {$y_p - 0.07}] [expr {$q_p + 0.07}] [expr {$y_p + 0.07}]
rect m1 [expr {$x1 - 0.07}] [expr {$gate_pc1}] [expr {$x1 + 0.07}] [expr {$y_p}]

# r needs no wire: M9 and M10 share its diffusion

# ------------------------------------------------------------------------------
# Bitline
# ------------------------------------------------------------------------------

set bl_n [expr {$x4 + [contact M7 right]}]
set bl_p [expr {$x4 + [contact M8 right]}]
set bl_n2 [expr {$x9 - $stack_step}]
rect li [expr {min($bl_n, $bl_p) - 0.085}] [ny M7] [expr {max($bl_n, $bl_p) + 0.085}] [py M8]
rect li [expr {$bl_n - 0.085}] [expr {[ny M7] - [pad M7]}] [expr {$bl_n2 + 0.085}] [expr {[ny M7] + [pad M7]}]
mcon $bl_p $y_p
via1 $bl_p $y_p
via2 $bl_p $y_p
rect m3 [expr {$bl_p - 0.17}] 0 [expr {$bl_p + 0.17}] $height

# ------------------------------------------------------------------------------
# Row lines
# ------------------------------------------------------------------------------

# NMOS gate contacts sit on the VVSS line and reach their own lines by
# metal1 stubs up over the NMOS.
set lines [list \
    ras   $x9  $y_lines  1 \
    wl    $x4  $y_lines  2 \
    wasb  $x3  $y_lines  3 \
    was   $x3  $y_top    0 \
    wlb   $x4  $y_top    1 \
]
foreach {net x y step} $lines {
    set y_line [expr {$y + $step * $line_pitch}]
    mcon $x $y
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y_line + 0.16}]
    via1 $x $y_line
    set line_y($net) $y_line
    rect m2 0 [expr {$y_line - 0.07}] $width [expr {$y_line + 0.07}]
    label_on metal2 $net 0 [expr {$y_line - 0.07}] $width [expr {$y_line + 0.07}]
}

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

label_on metal3 bl [expr {$bl_p - 0.17}] 0 [expr {$bl_p + 0.17}] $height
label_on metal1 vdd 0 [expr {$height - $edge_rail}] $width $height
label_on metal2 vvss 0 [expr {$y_vvss - 0.07}] $width [expr {$y_vvss + 0.07}]
label_on metal1 vss 0 0 $width $edge_rail
label_on metal1 q [expr {$x1 - 0.07}] [expr {$y_p - 0.07}] [expr {$x1 + 0.07}] [expr {$y_p + 0.07}]
label_on metal1 qb [expr {$x9 - 0.07}] [expr {$y_qb - 0.07}] [expr {$x9 + 0.07}] [expr {$y_qb + 0.07}]
label_on li qx [expr {$strap_M3 - 0.085}] [expr {$y_p - 0.3}] [expr {$strap_M3 + 0.085}] [expr {$y_p - 0.2}]
label_on li r [expr {$xr - 0.05}] [expr {[ny M9] - 0.05}] [expr {$xr + 0.05}] [expr {[ny M9] + 0.05}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
lassign [lmap value [box values] {magic::i2u $value}] bx1 by1 bx2 by2
puts [format "bitcell %.3f x %.3f um, bounding box %.3f %.3f %.3f %.3f" \
    $width $height $bx1 $by1 $bx2 $by2]
if {abs($bx1) > 1e-6 || abs($by1) > 1e-6 || abs($bx2 - $width) > 1e-6 || abs($by2 - $height) > 1e-6} {
    puts stderr "bitcell: drawing leaves its abutment box"
    exit 1
}
property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]"

gds write $outdir/bitcell.gds

# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

# Odd rows are mirrored so that rows share their VDD and VSS rails and the well
load cellarray
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $width}]
        if {$row % 2} {
            set y [expr {($row + 1) * $height}]
            getcell bitcell v child 0 0 parent ${x}um ${y}um
        } else {
            set y [expr {$row * $height}]
            getcell bitcell child 0 0 parent ${x}um ${y}um
        }
    }
}

# Rails of neighbouring rows merge in pairs, so each rail piece gets its
# own label and the level above joins the pieces.
set line_y(vdd)  $y_vdd
set line_y(vvss) $y_vvss
set line_y(vss)  $y_vss
for {set row 0} {$row < $rows} {incr row} {
    foreach net {wl wlb was wasb ras vdd vvss vss} {
        if {$row % 2} {
            set y [expr {($row + 1) * $height - $line_y($net)}]
        } else {
            set y [expr {$row * $height + $line_y($net)}]
        }
        set name [expr {$net in {vdd vvss vss} ? $net : "$net$row"}]
        set layer [expr {$net in {vdd vss} ? "metal1" : "metal2"}]
        box values 0um [expr {$y - 0.05}]um 0.1um [expr {$y + 0.05}]um
        label $name c $layer
    }
}
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $width + $bl_p}]
    box values [expr {$x - 0.05}]um 0um [expr {$x + 0.05}]um 0.1um
    label bl$column c metal3
}

select top cell
puts "cellarray bounding box [lmap value [box values] {magic::i2u $value}]"
gds write $outdir/cellarray.gds

quit -noprompt
