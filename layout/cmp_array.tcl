drc off
crashbackups stop
random seed 1
units microns
snap internal
set output [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $output
cd $output

# FLOORPLAN (um)
set width 15.5         ;# comparator column
set pitch 16.5         ;# column pitch, so tracks and wells of neighbours keep apart
set edge 0.3           ;# tracks and rails stop this far inside the column
set track 0.5          ;# M3 track pitch
set group_gap 0.8      ;# between the gate tracks of one row and the contact tracks of the next
set row_gap 0.5

# PAINT HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# The M4 pad meets the area rule by itself, because Magic checks a pad in the array cell apart from
# the spine that it lands on.
proc via3 {x y} {
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Tap strip with its metal stack up to M3, which serves as the supply track of its channel
proc rail {kind x1 x2 y} {
    if {$kind eq "vss"} { set diffusion psd; set contact psc } else { set diffusion nsd; set contact nsc }
    rect $diffusion $x1 $y $x2 [expr {$y + 0.5}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y + 0.17}] [expr {$x2 - 0.1}] [expr {$y + 0.33}]
    foreach layer {m1 m2 m3} { rect $layer $x1 [expr {$y + 0.05}] $x2 [expr {$y + 0.45}] }
    foreach layer {via1 via2} { rect $layer [expr {$x1 + 0.1}] [expr {$y + 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.35}] }
    return [expr {$y + 0.25}]
}

# DEVICES
proc generate {name type w l x y} {
    # On devices narrower than 0.6 um the generator's gate via collides with the contact vias and its
    # gate contact metal comes within 0.18 um of the dogbone contacts. These devices get their gate
    # contact 0.1 um further out and their gate via 0.45 um higher on a strip of M1.
    set options [expr {$w < 0.6 ? {viagate 0 gate_to_polycont 0.32} : {}}]
    # A wide device takes its contact vias on the lower quarter only, where its stubs leave, which keeps
    # its drain and source strips apart on M2 and the stubs short
    if {$w >= 4} { lappend options viasrc +25 viadrn +25 }
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 {*}$options
}

# Width of a device's bounding box, from a copy that is placed aside and deleted
proc footprint {type w l} {
    global footprints
    set key "$type $w $l"
    if {![dict exists $footprints $key]} {
        generate SCRATCH $type $w $l -200 -200
        select cell SCRATCH
        lassign [box values] x1 y1 x2 y2
        delete
        select clear
        dict set footprints $key [expr {$x2 - $x1}]
    }
    return [dict get $footprints $key]
}
set footprints {}

# Each device is placed with its bounding box at (x, y) and its gate contact on top. Returns the bounding
# box and the points where the stubs of the left contact, the gate and the right contact start.
proc device {name type w l x y} {
    set narrow [expr {$w < 0.6}]
    generate $name $type $w $l $x $y
    select cell $name
    set bbox [box values]
    set terminals {}
    foreach label {D G S} {
        findlabel $name/$label
        lappend terminals [lrange [box values] 0 1]
    }
    select clear
    if {$narrow} {
        lassign [lindex $terminals 1] gx gy
        rect m1 [expr {$gx - 0.15}] [expr {$gy - 0.1}] [expr {$gx + 0.15}] [expr {$gy + 0.6}]
        set gy [expr {$gy + 0.45}]
        rect m2 [expr {$gx - 0.1}] [expr {$gy - 0.15}] [expr {$gx + 0.1}] [expr {$gy + 0.15}]
        rect via1 [expr {$gx - 0.1}] [expr {$gy - 0.1}] [expr {$gx + 0.1}] [expr {$gy + 0.1}]
        lset terminals 1 [list $gx $gy]
        lset bbox 3 [expr {max([lindex $bbox 3], $gy + 0.15)}]
        # contact metal of the dogbone ends is below the M1 area rule
        foreach terminal [list [lindex $terminals 0] [lindex $terminals 2]] {
            lassign $terminal cx cy
            rect m1 [expr {$cx - 0.13}] [expr {$cy - 0.35}] [expr {$cx + 0.13}] [expr {$cy + 0.05}]
        }
    }
    if {$w >= 4} {
        foreach index {0 2} {
            lset terminals $index 1 [expr {[lindex $terminals $index 1] - ($w - 0.14) / 2.0 + 0.3}]
        }
    }
    return [list $bbox {*}$terminals]
}

# COMPARATOR
# Each row lists its devices left to right as name, type, w, l, left contact, gate, right contact. The
# input and reference pairs are one row of single fingers that share their diffusion, in the order IP RN IN
# RP RP IN RN IP, so all four have their centroid in the middle. A dummy closes each end with its gate and
# both sides on tail, so it carries no current and LVS drops it as a shorted device.
set quad {
    {DUML tail tail tail} {IP1 tail inp xn} {RN1 xn refn tail} {IN1 tail inn xp} {RP1 xp refp tail}
    {RP2 tail refp xp} {IN2 xp inn tail} {RN2 tail refn xn} {IP2 xn inp tail} {DUMR tail tail tail}
}

# The two halves of the latch, its precharge and its output stages are mirror images, contacts included,
# and so is the order of the tracks and spines of their nets. A first cut with every drain on the left put
# 8 fF between op and xn against 3.4 fF between on and xp, which moved every trip point by about +125 mV.
# The tail, clkb inverter devices are split in two halves at the ends of their rows for the same reason.
# The latch pair and the refresh switches are drawn as two halves in parallel, which keeps the NMOS row
# 5 um high instead of 10 um and shortens the spines of the latch nets.
set rows {
    {{MTL nmos 3 0.13 vss clk tail} QUAD {MTR nmos 3 0.13 tail clk vss}}
    {{MKNL nmos 0.5 0.13 clkb clk vss} {MWTA nmos 3 0.13 gt clkb trim} {MWTB nmos 3 0.13 trim clkb gt}
     {MBPN nmos 0.5 0.13 vss on dp} {MLNB nmos 5 0.3 xn op on} {MLNA nmos 5 0.3 on op xn}
     {MLPA nmos 5 0.3 xp on op} {MLPB nmos 5 0.3 op on xp} {MBNN nmos 0.5 0.13 dn op vss}
     {MWRB nmos 3 0.13 gr clkb tref} {MWRA nmos 3 0.13 tref clkb gr} {MKNR nmos 0.5 0.13 vss clk clkb}}
    {{MKPL pmos 0.15 0.13 clkb clk vdd} {MSXN pmos 0.5 0.13 xn clk vdd} {MSN pmos 4 0.13 vdd clk on}
     {MCR pmos 6.4 0.5 on gr on} {MUN pmos 4 0.2 on op vdd} {MBPP pmos 1 0.13 op on dp}
     {MBNP pmos 1 0.13 dn op on} {MUP pmos 4 0.2 vdd on op} {MCT pmos 6.4 0.5 op gt op}
     {MSP pmos 4 0.13 op clk vdd} {MSXP pmos 0.5 0.13 vdd clk xp} {MKPR pmos 0.15 0.13 vdd clk clkb}}
}

# Channels: the gate tracks of the row below, then the contact tracks of the row above. Supply rails sit
# at the bottom and top and between the NMOS and PMOS rows, where no stub crosses them.
set channels {
    {{} {xn tail xp}}
    {{inp refn tail clk refp inn} {dp clkb trim gt on xn vss xp op gr tref dn}}
    {{clkb vss on clk op vss} {dp xn on clkb op xp dn}}
    {{gr on clk op gt} {}}
}
set ports {inp inn refp refn trim tref clk dp dn vdd vss}
set partner {op on on op xn xp xp xn dp dn dn dp gt gr gr gt trim tref tref trim inp inn inn inp refp refn refn refp}

# Every net gets an M4 spine, mirrored about the middle of the column. The latch nets keep 1 um from
# their neighbours, and the clocks and decision rails sit near the edges, away from them. A first order
# with clk beside xn and clkb beside xp moved every trip point by about +35 mV.
set spine_order {inp refn clk dp trim gt xn on vss tail vdd op xp gr tref dn clkb refp inn}
set latch {xn on op xp}
set spine_x {}
set position 0.0
set previous {}
foreach net $spine_order {
    if {$previous ne ""} {
        set position [expr {$position + ($net in $latch || $previous in $latch ? 1.0 : 0.65)}]
    }
    dict set spine_x $net $position
    set previous $net
}
dict for {net x} $spine_x { dict set spine_x $net [expr {$x + ($width - $position) / 2.0}] }

proc comparator {} {
    global width edge track group_gap row_gap quad rows channels spine_x partner
    cellname create cmp_column
    edit
    load cmp_column
    set x1 $edge
    set x2 [expr {$width - $edge}]
    set tracks {}                  ;# net -> list of track y
    set reach {}                   ;# "net y" -> x of the stubs on that track
    set group_of {}                ;# "net y" -> channel group of that track

    set y [rail vss $x1 $x2 0.0]
    dict lappend tracks vss $y
    set y [expr {$y + 0.5}]

    for {set row 0} {$row < [llength $rows]} {incr row} {
        # contact tracks of this row, below it
        set channel [lindex $channels $row]
        # xn, the lowest track, keeps 0.5 um from the vss rail to match xp's load
        set y [expr {$y + ($row == 0 ? 0.5 : $group_gap)}]
        if {$row == 2} {
            # rails between the NMOS and PMOS rows; nwell starts above the vss rail
            set vss_rail [rail vss $x1 $x2 [expr {$y + 0.1}]]
            dict lappend tracks vss $vss_rail
            set nwell_bottom [expr {$y + 1.2}]
            set vdd_rail [rail vdd $x1 $x2 [expr {$y + 1.7}]]
            dict lappend tracks vdd $vdd_rail
            set y [expr {$y + 2.7}]
        }
        foreach net [lindex $channel 1] {
            dict set here $row.below.$net $y
            dict lappend tracks $net $y
            dict set group_of "$net $y" $row.below
            set y [expr {$y + $track}]
        }
        set base [expr {$y + $row_gap - 0.25}]

        # devices of the row, centred in the column
        set entries [lindex $rows $row]
        set span 0.0
        foreach entry $entries {
            if {$entry eq "QUAD"} {
                set span [expr {$span + 0.63 * ([llength $quad] - 1) + [footprint nmos 3 0.25] + 0.4}]
            } else {
                lassign $entry name type w l
                set span [expr {$span + [footprint $type $w $l] + ($type eq "pmos" ? -0.4 : 0.4)}]
            }
        }
        set span [expr {$span - ([lindex $entries end 1] eq "pmos" ? -0.4 : 0.4)}]
        set x [expr {($width - $span) / 2.0}]
        set top $base
        set placed {}
        foreach entry $entries {
            if {$entry eq "QUAD"} {
                set finger 0
                foreach finger_entry $quad {
                    lassign $finger_entry name left gate right
                    lassign [device X$name nmos 3 0.25 [expr {$x + 0.63 * $finger}] $base] bbox drain gate_at source
                    lappend placed [list $drain $left] [list $source $right] [list $gate_at $gate gate]
                    set top [expr {max($top, [lindex $bbox 3])}]
                    incr finger
                }
                set x [expr {[lindex $bbox 2] + 0.4}]
                continue
            }
            lassign $entry name type w l left gate_net right
            lassign [device X$name $type $w $l $x $base] bbox drain gate_at source
            lappend placed [list $drain $left] [list $source $right] [list $gate_at $gate_net gate]
            set top [expr {max($top, [lindex $bbox 3])}]
            set x [expr {[lindex $bbox 2] + ($type eq "pmos" ? -0.4 : 0.4)}]
        }
        if {$x - 0.4 > $x2 || ($width - $span) / 2.0 < $x1} { error "row $row is $span um wide" }

        # gate tracks of this row, above it
        set y [expr {$top + $row_gap}]
        set channel [lindex $channels [expr {$row + 1}]]
        foreach net [lindex $channel 0] {
            dict set here $row.above.$net $y
            dict lappend tracks $net $y
            dict set group_of "$net $y" $row.above
            set y [expr {$y + $track}]
        }

        # stubs: contacts down to the channel below, gates up to the channel above
        foreach terminal $placed {
            lassign $terminal at net kind
            lassign $at tx ty
            if {$kind eq "gate"} {
                set target [dict get $here $row.above.$net]
                rect m2 [expr {$tx - 0.1}] $ty [expr {$tx + 0.1}] [expr {$target + 0.15}]
            } elseif {$row == 0 && $net eq "vss"} {
                set target 0.25
                rect m2 [expr {$tx - 0.1}] $target [expr {$tx + 0.1}] $ty
                continue
            } elseif {$row == 2 && $net eq "vdd"} {
                set target $vdd_rail
                rect m2 [expr {$tx - 0.1}] $target [expr {$tx + 0.1}] $ty
                continue
            } else {
                set target [dict get $here $row.below.$net]
                rect m2 [expr {$tx - 0.1}] [expr {$target - 0.15}] [expr {$tx + 0.1}] $ty
            }
            via2 $tx $target
            dict lappend reach "$net $target" $tx
        }
    }
    set y [expr {$y + 0.3}]
    set vdd_top [rail vdd $x1 $x2 $y]
    dict lappend tracks vdd $vdd_top
    set height [expr {$y + 0.8}]
    rect nwell 0 $nwell_bottom $width $height

    # M3 tracks from the spine to the furthest stub, which keeps the load on the latch nodes down. The two
    # nets of a pair take the same span in a channel, so that their loads stay equal. A track without stubs
    # is a shield and runs across the column.
    dict for {net ys} $tracks {
        foreach ty $ys {
            if {[dict exists $reach "$net $ty"]} {
                set xs [concat [dict get $reach "$net $ty"] [dict get $spine_x $net]]
                if {[dict exists $partner $net] && [dict exists $tracks [dict get $partner $net]]} {
                    set other [dict get $partner $net]
                    foreach oy [dict get $tracks $other] {
                        if {[dict exists $reach "$other $oy"] && [dict get $group_of "$other $oy"] eq [dict get $group_of "$net $ty"]} {
                            lappend xs {*}[dict get $reach "$other $oy"] [dict get $spine_x $other]
                        }
                    }
                }
                rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$ty - 0.1}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$ty + 0.1}]
            } else {
                rect m3 $x1 [expr {$ty - 0.1}] $x2 [expr {$ty + 0.1}]
            }
        }
    }

    # HOLD CAPACITORS
    # Both bottom plates are one vss plate on M5. It is tied to the vss spine between the two capacitors,
    # 0.9 um from each, because Via4 must keep 0.81 um from a MIM. Each top plate leaves on TopMetal1 to
    # an M5 island above or below the plate, which drops onto its gate spine.
    set cap_bottom 4.0
    set plate_x1 0.4
    set plate_x2 [expr {$width - 0.4}]
    set gap_middle [expr {$cap_bottom + 0.6 + 11.0 + 1.0}]
    set gr_box [cap XCGR [expr {$width / 2.0}] [expr {$cap_bottom + 0.6 + 5.5}]]
    set gt_box [cap XCGT [expr {$width / 2.0}] [expr {$gap_middle + 1.0 + 5.5}]]
    set plate_top [expr {$gap_middle + 1.0 + 11.0 + 0.6}]
    rect m5 $plate_x1 $cap_bottom $plate_x2 $plate_top
    set vss_x [dict get $spine_x vss]
    rect via4 [expr {$vss_x - 0.1}] [expr {$gap_middle - 0.1}] [expr {$vss_x + 0.1}] [expr {$gap_middle + 0.1}]
    rect m4 [expr {$vss_x - 0.1}] [expr {$gap_middle - 0.15}] [expr {$vss_x + 0.1}] [expr {$gap_middle + 0.15}]
    set feet [dict create]
    dict set feet gr [island [dict get $spine_x gr] [expr {$cap_bottom - 0.8}] -1 [expr {$cap_bottom + 0.6 + 1.0}]]
    dict set feet gt [island [dict get $spine_x gt] [expr {$plate_top + 0.8}] 1 [expr {$plate_top - 0.6 - 1.0}]]

    # M4 spines over the span of their tracks; ports run on to the bottom edge for the array
    dict for {net x} $spine_x {
        set ys [dict get $tracks $net]
        foreach ty $ys { via3 $x $ty }
        if {[dict exists $feet $net]} { lappend ys [dict get $feet $net] }
        set ys [lsort -real $ys]
        set low [lindex $ys 0]
        if {$net in $::ports} { set low -12.0 }
        rect m4 [expr {$x - 0.1}] [expr {$low - 0.15}] [expr {$x + 0.1}] [expr {[lindex $ys end] + 0.15}]
    }
    if {$plate_top + 4.0 > $height} { error "capacitors overrun the column" }
    select top cell
    set ::column_corner [lrange [box values] 0 1]
    select clear
    save cmp_column
    return $height
}

# Capacitor centred at (x, y), with its top plate on TopMetal1
proc cap {name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w 11 l 11 nx 1 ny 1 guard 0
    select cell $name
    set bbox [box values]
    set dx [expr {$x - ([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
    set dy [expr {$y - ([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
    move [expr {$dx < 0 ? "w" : "e"}] [expr {abs($dx)}]um
    move [expr {$dy < 0 ? "s" : "n"}] [expr {abs($dy)}]um
    select cell $name
    set bbox [box values]
    # Flattened, so that Magic sees the TopMetal1 tab as part of the plate it leaves
    flatten -doinplace
    select clear
    box values {*}$bbox
    erase labels
    return $bbox
}

# M5 island at spine x whose TopVia1 is reached by a TopMetal1 tab from the plate edge (plate_y), and
# whose Via4 lies on the far side, at y_via.
proc island {x y_edge direction plate_y} {
    set near $y_edge
    set far [expr {$y_edge + $direction * 2.4}]
    set low [expr {min($near, $far)}]
    set high [expr {max($near, $far)}]
    rect m5 [expr {$x - 0.82}] $low [expr {$x + 0.82}] $high
    set cut [expr {$near + $direction * 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$cut - 0.31}] [expr {$x + 0.31}] [expr {$cut + 0.31}]
    set tab_end [expr {$cut + $direction * 0.82}]
    rect m6 [expr {$x - 0.82}] [expr {min($plate_y, $tab_end)}] [expr {$x + 0.82}] [expr {max($plate_y, $tab_end)}]
    set foot [expr {$far - $direction * 0.4}]
    rect via4 [expr {$x - 0.1}] [expr {$foot - 0.1}] [expr {$x + 0.1}] [expr {$foot + 0.1}]
    rect m4 [expr {$x - 0.1}] [expr {$foot - 0.15}] [expr {$x + 0.1}] [expr {$foot + 0.15}]
    return $foot
}

# ARRAY
# Comparator k: name, then the array nets of inp inn refp refn trim tref clk dp dn
set members {
    {xcs top_n top_p rt rt vtrim0 tref sk_cs dp0 dn0}
    {xc0 cf_p cf_n rcl rch vtrim1 tref sk_cf dp1 dn1}
    {xc1 cf_p cf_n rc rc vtrim2 tref sk_cf dp2 dn2}
    {xc2 cf_p cf_n rch rcl vtrim3 tref sk_cf dp3 dn3}
    {xfs cf_p cf_n rc rc vtrim4 tref sk_fs dp4 dn4}
    {xf0 ff_p ff_n rfl rfh vtrim5 tref sk_ff dp5 dn5}
    {xf1 ff_p ff_n rf rf vtrim6 tref sk_ff dp6 dn6}
    {xf2 ff_p ff_n rfh rfl vtrim7 tref sk_ff dp7 dn7}
}
set order {top_p top_n cf_p cf_n ff_p ff_n rt rc rch rcl rf rfh rfl tref vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vtrim5
    vtrim6 vtrim7 sk_cs sk_cf sk_fs sk_ff dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 vdd vss}
set shared {vss vdd top_p top_n cf_p cf_n ff_p ff_n rt rc rch rcl rf rfh rfl tref sk_cs sk_cf sk_fs sk_ff}

set height [comparator]
cellname create cmp_array
load cmp_array
set length [expr {7 * $pitch + $width}]

# shared nets on M3 tracks under the columns, supplies wider
set y -11.5
foreach net $shared {
    set half [expr {$net in {vdd vss} ? 0.3 : 0.1}]
    set y [expr {$y + $half}]
    dict set bus $net $y
    rect m3 0 [expr {$y - $half}] $length [expr {$y + $half}]
    set y [expr {$y + $half + 0.3}]
}

set column 0
foreach member $members {
    set x0 [expr {$column * $pitch}]
    # getcell places the bounding box, which starts below the column origin where the spines run on
    lassign $column_corner corner_x corner_y
    box values [expr {$x0 + $corner_x}]um ${corner_y}um [expr {$x0 + $corner_x}]um ${corner_y}um
    getcell cmp_column
    identify [lindex $member 0]
    foreach port $ports net [concat [lrange $member 1 end] vdd vss] {
        set x [expr {$x0 + [dict get $spine_x $port]}]
        if {[dict exists $bus $net]} {
            via3 $x [dict get $bus $net]
        } else {
            rect m4 [expr {$x - 0.1}] -12.15 [expr {$x + 0.1}] -11.35
            box values [expr {$x - 0.1}]um -12.15um [expr {$x + 0.1}]um -11.85um
            label $net s m4
        }
    }
    incr column
}
foreach net $shared {
    set y [dict get $bus $net]
    box values 0um [expr {$y - 0.1}]um 0.2um [expr {$y + 0.1}]um
    label $net w m3
}

# ports in the order of the cmp_array subcircuit
set index 1
foreach net $order {
    select clear
    findlabel $net
    port make $index
    incr index
}
select clear

save cmp_array
writeall force
gds write cmp_array.gds
puts "cmp_array [expr {$length}] x [expr {$height + 12.2}] um"
quit -noprompt
