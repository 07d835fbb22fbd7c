# SETUP
set cell ldo_core
if {[info exists env(CORE_CELL)]} {set cell $env(CORE_CELL)}
set gds build/layout/$cell.gds

drc off
crashbackups stop
cellname create $cell
load $cell

# DRAWING HELPERS
# Coordinates are in um and snap to the 5 nm grid
proc um {value} {format %.3fum [expr {round($value * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Cuts are painted last, because metal painted over a contact in Magic replaces it
set cuts {}
array set between {1 {m1 m2} 2 {m2 m3} 3 {m3 m4} 4 {m4 m5}}

proc via {level x y} {
    foreach layer $::between($level) {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    lappend ::cuts [list via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]]
}

proc cut {layer x1 y1 x2 y2} {
    lappend ::cuts [list $layer $x1 $y1 $x2 $y2]
}

# Tap strip along x, P+ on the substrate or N+ in a well
proc tap {type x1 x2 y} {
    rect hv${type}sd $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    cut hv${type}sc [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
}

# Tap strip along y. Its cuts stop short of the ends, which in a ring are corners
# that already hold the cuts of the strips along x.
proc vtap {type x y1 y2} {
    rect hv${type}sd [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    rect m1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    cut hv${type}sc [expr {$x - 0.08}] [expr {$y1 + 0.6}] [expr {$x + 0.08}] [expr {$y2 - 0.6}]
}

proc label_port {net layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    select area label
    port make
    select clear
}

# DEVICES
# With the gate contact on top only, the kit's generator puts the diffusion centre
# 0.095 um below the cell origin, the source and drain strips l/2 + 0.19 um off the
# gate centre, and the gate pad on Metal2 from 0.075 to 0.365 um above the diffusion.
proc mos {name kind w l x y {flip 0}} {
    set device sg13_hv_${kind}mos
    set narrow [expr {$w < 0.5 && $l < 0.5}]
    set params [dict merge [sg13g2::${device}_defaults] \
        [list w $w l $l nf 1 topc 1 botc 0 doports 0]]
    if {$narrow} {
        dict set params viasrc 0
        dict set params viadrn 0
        dict set params viagate 0
    }
    set params [sg13g2::${device}_check $params]
    if {![info exists ::made($params)]} {
        set ::made($params) [magic::gencell_makecell sg13g2::$device {*}$params]
    }
    getcell $::made($params) [expr {$flip ? "h" : "0"}] child 0 0 parent [um $x] [um [expr {$y + 0.095}]]
    identify $name

    set offset [expr {($flip ? -1 : 1) * ($l / 2.0 + 0.19)}]
    set bottom [expr {$y - $w / 2.0}]
    set top [expr {$y + $w / 2.0}]
    set ::pin($name,D) [list [expr {$x - $offset}] [expr {$bottom + 0.03}] [expr {$top - 0.03}]]
    set ::pin($name,S) [list [expr {$x + $offset}] [expr {$bottom + 0.03}] [expr {$top - 0.03}]]
    set ::pin($name,G) [list $x [expr {$top + 0.075}] [expr {$top + 0.365}]]
    set ::pin($name,edge) [list [expr {$x - $l / 2.0 - 0.34}] [expr {$x + $l / 2.0 + 0.34}] $top]

    # On a 0.3u finger at l 0.45 the generator's Metal1 pads under Via1 are too small
    # (M1.d) and too close to the gate pad (M1.b). A finger under 0.5 um at the shortest
    # length is drawn without Via1, and its contacts are led out on Metal1 to Via1 clear
    # of the gate.
    if {$narrow} {
        foreach terminal {D S} {
            set strip_x [lindex $::pin($name,$terminal) 0]
            rect m1 [expr {$strip_x - 0.13}] [expr {$bottom - 0.55}] [expr {$strip_x + 0.13}] [expr {$bottom + 0.2}]
            via 1 $strip_x [expr {$bottom - 0.4}]
            set ::pin($name,$terminal) [list $strip_x [expr {$bottom - 0.5}] [expr {$bottom - 0.3}]]
        }
        rect m1 [expr {$x - 0.15}] [expr {$top + 0.15}] [expr {$x + 0.15}] [expr {$top + 0.8}]
        via 1 $x [expr {$top + 0.65}]
        set ::pin($name,G) [list $x [expr {$top + 0.5}] [expr {$top + 0.75}]]
    }
}

# Source or drain strip down to a track below the row, gate pad up to a track above it
proc drop {name terminal track} {
    lassign $::pin($name,$terminal) x bottom
    vwire m2 $x $track [expr {$bottom + 0.1}]
    via 2 $x $track
    return $x
}

proc drop_at {x y track} {
    vwire m2 $x $track $y
    via 2 $x $track
    return $x
}

proc lift {name track} {
    lassign $::pin($name,G) x bottom top
    vwire m2 $x [expr {$top - 0.1}] $track
    via 2 $x $track
    return $x
}

# A dummy has its drain, gate and source joined by Metal1 over the top of the finger.
# Its gate pad gets more Metal2, because at l 0.7 the pad alone is under 0.144 um2 (M2.d).
proc strap {name} {
    lassign $::pin($name,edge) left right top
    rect m1 $left [expr {$top - 0.4}] $right [expr {$top + 0.325}]
    set x [expr {($left + $right) / 2.0}]
    rect m2 [expr {$x - 0.15}] [expr {$top + 0.15}] [expr {$x + 0.15}] [expr {$top + 0.7}]
}

# ROWS
# A row is one line of single-finger devices with their gates up. Its source and
# drain tracks and its tap strip lie below it, and its gate tracks above it. Tracks
# run on Metal3, device strips reach them on Metal2, and Metal4 trunks join the rows.
# A finger {well NET} starts a new NWell on NET further along a PMOS row, for devices
# whose bulk is their own source.
set pitch 0.6          ;# track pitch
set gap 0.72           ;# diffusion to diffusion between fingers
set well_gap 4.4       ;# diffusion to diffusion across two NWells, 1.8 um of PWell (NW.b1)
set edge_x 0.0
set column 0.8         ;# trunk pitch
set trunks {VSS VIN TAIL NA NB NC NP DRV VCAS}
foreach net $trunks {
    set trunk_x($net) [expr {$edge_x + 0.6 + $column * [lsearch $trunks $net]}]
}
set row_x [expr {$edge_x + 1.8 + $column * [llength $trunks]}]
set base 0.0
set right 0.0
set dummies 0
set planning 0
set to_edge {INP INN PBIAS GATE NBIAS QS QK}   ;# port tracks that run out to the left edge

proc row {kind tie below above fingers} {
    set row_base $::base
    foreach net $below {
        set track(below,$net) [expr {$row_base + 0.3 + $::pitch * [lsearch $below $net]}]
    }
    set tap_y [expr {$row_base + $::pitch * [llength $below] + 0.7}]
    set diff_bottom [expr {$tap_y + 1.0}]
    set widest 0.0
    foreach finger $fingers {
        if {[lindex $finger 0] ne "well"} {
            set widest [expr {max($widest, [lindex $finger 1])}]
        }
    }
    set gate_base [expr {$diff_bottom + $widest + 0.865}]
    foreach net $above {
        set track(above,$net) [expr {$gate_base + 0.3 + $::pitch * [lsearch $above $net]}]
    }
    set ::base [expr {$gate_base + $::pitch * [llength $above] + 0.4}]

    # PLAN
    # The planning pass only records the heights of the tracks, so that the trunks
    # can be laid out before the rows are drawn. The track of each well's net is
    # always used, by a source on it or by the tap's own strip.
    if {$::planning} {
        foreach finger [linsert $fingers 0 [list well $tie]] {
            lassign $finger name w l drain gate source
            if {$name eq "well"} {
                set ends [list below $w]
            } elseif {$name eq "dummy"} {
                set ends [list below $tie]
            } else {
                set ends [list below $drain below $source above $gate]
            }
            foreach {side net} $ends {
                set y $track($side,$net)
                if {![info exists ::plan_y($net)] || $y ni $::plan_y($net)} {
                    lappend ::plan_y($net) $y
                }
            }
        }
        return
    }

    set x [expr {$::row_x - $::gap}]
    set wells {}
    set well_net $tie
    set left $::row_x
    set linked 0
    foreach finger $fingers {
        lassign $finger name w l drain gate source flip
        if {$name eq "well"} {
            lappend wells [list $well_net $left $x $linked]
            set well_net $w
            set linked 0
            set x [expr {$x + $::well_gap - $::gap}]
            set left [expr {$x + $::gap}]
            continue
        }
        if {$name eq "dummy"} {
            set name dummy[incr ::dummies]
            lassign [list $tie $tie $tie] drain gate source
        }
        set x [expr {$x + $::gap + $l / 2.0 + 0.34}]
        mos $name $kind $w $l $x [expr {$diff_bottom + $w / 2.0}] $flip
        set x [expr {$x + $l / 2.0 + 0.34}]

        if {[string match dummy* $name]} {
            strap $name
        } else {
            lappend stops(below,$drain) [drop $name D $track(below,$drain)]
            lappend stops(above,$gate) [lift $name $track(above,$gate)]
        }
        lappend stops(below,$source) [drop $name S $track(below,$source)]
        if {$source eq $well_net} {
            via 1 [lindex $::pin($name,S) 0] $tap_y
            set linked 1
        }
    }
    lappend wells [list $well_net $left $x $linked]

    # TAPS AND WELLS
    # A tap that no source reaches gets its own strip down to the track of its net,
    # on a stretch of tap left of the first finger.
    set type [expr {$kind eq "p" ? "n" : "p"}]
    foreach well $wells {
        lassign $well net left right linked
        if {!$linked} {
            set left [expr {$left - 0.8}]
            set link_x [expr {$left + 0.05}]
            via 1 $link_x $tap_y
            lappend stops(below,$net) [drop_at $link_x $tap_y $track(below,$net)]
        }
        tap $type [expr {$left - 0.5}] [expr {$right + 0.5}] $tap_y
        if {$kind eq "p"} {
            rect nwell [expr {$left - 1.2}] [expr {$tap_y - 0.82}] [expr {$right + 1.2}] [expr {$diff_bottom + $widest + 0.62}]
        }
    }

    # TRACKS
    foreach key [array names stops] {
        set net [lindex [split $key ,] 1]
        set y $track($key)
        set ends $stops($key)
        if {[info exists ::trunk_x($net)]} {
            lappend ends $::trunk_x($net)
            via 3 $::trunk_x($net) $y
            lappend ::trunk_y($net) $y
        }
        if {$net in $::to_edge} {
            lappend ends $::edge_x
        }
        hwire m3 $y [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
        set ::track_y($net) $y
    }

    set ::right [expr {max($::right, $x)}]
}

# EA SECTION
# NMOS mirrors: each device in two 3u fingers on a common centroid over two rows
foreach flip {0 1} order {{M10 M6 M7 M8} {M8 M7 M6 M10}} {
    set fingers [list [list dummy 3 6 {} {} {} $flip]]
    foreach device $order {
        set nets [dict get {M6 {NA NA} M7 {NB NB} M8 {NC NB} M10 {NP NA}} $device]
        lappend fingers [list ${device}_$flip 3 6 {*}$nets VSS $flip]
    }
    lappend fingers [list dummy 3 6 {} {} {} $flip]
    row n VSS {VSS NA NB NC NP} {NA NB} $fingers
}

# cascode and its bias diode
row n VSS {VSS NC DRV VCAS} {VCAS} {
    {M9 8 1 DRV VCAS NC 0}
    {M14 1 20 VCAS VCAS VSS 0}
}

# PMOS mirror, two 5u fingers each
row p VIN {VIN NP DRV} {NP} {
    {dummy 5 5 {} {} {} 0}
    {M11_0 5 5 NP NP VIN 0}
    {M12_0 5 5 DRV NP VIN 0}
    {M12_1 5 5 DRV NP VIN 1}
    {M11_1 5 5 NP NP VIN 1}
    {dummy 5 5 {} {} {} 1}
}

# tail source, pass copy and cascode bias, with M3 in four 6u fingers
row p VIN {VIN TAIL SENSE VCAS} {PBIAS GATE} {
    {M1 1 13 TAIL PBIAS VIN 0}
    {M13 1 4 VCAS PBIAS VIN 0}
    {M2 2.2 0.45 SENSE GATE VIN 0}
    {M3_0 6 4 TAIL PBIAS SENSE 0}
    {M3_1 6 4 TAIL PBIAS SENSE 0}
    {M3_2 6 4 TAIL PBIAS SENSE 0}
    {M3_3 6 4 TAIL PBIAS SENSE 0}
}
set gate_y $track_y(GATE)
set ea_pbias_y $track_y(PBIAS)

# input pair in its own well on TAIL, ABBA between dummies
row p TAIL {TAIL NA NB} {INP INN} {
    {dummy 10 2 {} {} {} 0}
    {M4_0 10 2 NA INP TAIL 0}
    {M5_0 10 2 NB INN TAIL 0}
    {M5_1 10 2 NB INN TAIL 1}
    {M4_1 10 2 NA INP TAIL 1}
    {dummy 10 2 {} {} {} 1}
}

# BOOST SECTION
# Rows of ldo_boost above the amplifier, PBIAS sources first. Ratio pairs are
# interdigitated between dummies, with the second half flipped. The devices on B
# and DN, then those on SP and G, sit at the left ends of adjacent rows, and the
# own-well row with MCP lies next to the rows that share DN, X, Y and YG with it.
set boost_rows {
    {p VIN {VIN RS1 L} {PBIAS} {
        {MRC_0 1 4 L PBIAS RS1 0} {MRC_1 1 4 L PBIAS RS1 1} {MRC_2 1 4 L PBIAS RS1 0} {MRC_3 1 4 L PBIAS RS1 1}
        {MRC_4 1 4 L PBIAS RS1 0} {MRC_5 1 4 L PBIAS RS1 1} {MRC_6 1 4 L PBIAS RS1 0} {MRC_7 1 4 L PBIAS RS1 1}
    }}
    {p VIN {VIN DP A RS1 KDS} {DP DRV QK PBIAS} {
        {dummy 3 0.5 {} {} {} 0}
        {MDP_0 3 0.5 DP DP VIN 0} {MPM_0 3 0.5 A DP VIN 0} {MPM_1 3 0.5 A DP VIN 0} {MDP_1 3 0.5 DP DP VIN 0}
        {MDP_2 3 0.5 DP DP VIN 1} {MPM_2 3 0.5 A DP VIN 1} {MPM_3 3 0.5 A DP VIN 1} {MDP_3 3 0.5 DP DP VIN 1}
        {dummy 3 0.5 {} {} {} 1}
        {MRS_0 10 0.45 RS1 DRV VIN 0} {MRS_1 10 0.45 RS1 DRV VIN 1} {MRS_2 10 0.45 RS1 DRV VIN 0} {MRS_3 10 0.45 RS1 DRV VIN 1}
        {MRS_4 10 0.45 RS1 DRV VIN 0} {MRS_5 10 0.45 RS1 DRV VIN 1} {MRS_6 10 0.45 RS1 DRV VIN 0} {MRS_7 10 0.45 RS1 DRV VIN 1}
        {MKD 1 0.45 DP QK KDS 0}
        {MKDS_0 4 4 KDS PBIAS VIN 0} {MKDS_1 4 4 KDS PBIAS VIN 1} {MKDS_2 4 4 KDS PBIAS VIN 0}
    }}
    {p VIN {VIN B VGN L2 KBS} {PBIAS L DRV QS} {
        {MCL 1 0.45 B L VIN 0} {MKB 1 0.45 B QS KBS 0}
        {MPDB_0 1 4 B PBIAS VIN 0} {MPDB_1 1 4 B PBIAS VIN 1} {MPDB_2 1 4 B PBIAS VIN 0} {MPDB_3 1 4 B PBIAS VIN 1}
        {MPDB_4 1 4 B PBIAS VIN 0} {MPDB_5 1 4 B PBIAS VIN 1} {MPDB_6 1 4 B PBIAS VIN 0} {MPDB_7 1 4 B PBIAS VIN 1}
        {MB1 1 4 VGN PBIAS VIN 0}
        {MRK 0.3 0.45 L2 DRV VIN 0}
        {MKBS_0 4 4 KBS PBIAS VIN 0} {MKBS_1 4 4 KBS PBIAS VIN 1} {MKBS_2 4 4 KBS PBIAS VIN 0}
        {MKBS_3 4 4 KBS PBIAS VIN 1} {MKBS_4 4 4 KBS PBIAS VIN 0} {MKBS_5 4 4 KBS PBIAS VIN 1}
    }}
    {p VIN {VIN B DRV SP G} {B SP} {
        {dummy 1 0.5 {} {} {} 0}
        {MOP_0 1 0.5 DRV B VIN 0} {MOP_1 1 0.5 DRV B VIN 0} {MOP_2 1 0.5 DRV B VIN 0}
        {MPB 1 0.5 B B VIN 0}
        {MOP_3 1 0.5 DRV B VIN 1} {MOP_4 1 0.5 DRV B VIN 1} {MOP_5 1 0.5 DRV B VIN 1}
        {dummy 1 0.5 {} {} {} 1} {MSD 2 0.5 SP SP VIN 0} {MSM 2 0.5 G SP VIN 1} {dummy 1 0.5 {} {} {} 1}
    }}
    {n VSS {VSS DN B SP G X DP VGN Y YG L2} {DN G VGN NBIAS} {
        {dummy 2 0.5 {} {} {} 0}
        {MDN_0 2 0.5 DN DN VSS 0} {MNM_0 2 0.5 B DN VSS 0} {MNM_1 2 0.5 B DN VSS 0} {MDN_1 2 0.5 DN DN VSS 0}
        {MNM_2 2 0.5 B DN VSS 0} {MNM_3 2 0.5 B DN VSS 0}
        {MNM_4 2 0.5 B DN VSS 1} {MNM_5 2 0.5 B DN VSS 1}
        {MDN_2 2 0.5 DN DN VSS 1} {MNM_6 2 0.5 B DN VSS 1} {MNM_7 2 0.5 B DN VSS 1} {MDN_3 2 0.5 DN DN VSS 1}
        {dummy 2 0.5 {} {} {} 1}
        {MSN 16 2 SP VGN X 0} {MNG 4 0.5 G G YG 0} {MCN_0 2 0.5 DP G X 0} {MCN_1 2 0.5 DP G X 1}
        {MNY 8 2 VGN VGN Y 0} {MRJ_0 6 1 L2 NBIAS VSS 0} {MRJ_1 6 1 L2 NBIAS VSS 1}
    }}
    {p X {DN X VSS Y YG} {VSS} {
        {MCP_0 8 2 DN VSS X 0} {MCP_1 8 2 DN VSS X 1} {MCP_2 8 2 DN VSS X 0} {MCP_3 8 2 DN VSS X 1}
        {well Y} {MPY_0 8 2 VSS VSS Y 0} {MPY_1 8 2 VSS VSS Y 1}
        {well YG} {MPG 8 0.5 VSS VSS YG 0}
    }}
    {n VSS {VSS DRV A L} {A NBIAS L2} {
        {dummy 1 0.5 {} {} {} 0}
        {MON_0 1 0.5 DRV A VSS 0} {MON_1 1 0.5 DRV A VSS 0}
        {MNA 1 0.5 A A VSS 0}
        {MON_2 1 0.5 DRV A VSS 1} {MON_3 1 0.5 DRV A VSS 1}
        {dummy 1 0.5 {} {} {} 1}
        {MNDB_0 1 4 A NBIAS VSS 0} {MNDB_1 1 4 A NBIAS VSS 1} {MNDB_2 1 4 A NBIAS VSS 0}
        {MRI_0 1 4 L NBIAS VSS 0} {MRI_1 1 4 L NBIAS VSS 1} {MRI_2 1 4 L NBIAS VSS 0} {MRI_3 1 4 L NBIAS VSS 1}
        {MCL2 1 0.45 A L2 VSS 0}
    }}
}

# CAPACITOR HEIGHTS
# Cm is a 2 x 2 and CB a 2 x 4 array of cap_cmim units in one column, since the
# generator stops at 30 um a side. CB sits above Cm, with its Metal5 plates led out
# from their lower edge to the trunk of X.
set cm_unit 22.0
set cb_unit 22.6
set cb_rows 4
set cap_y [expr {$gate_y - 28.0}]
set cb_pitch [expr {$cb_unit + 1.8}]
set cb_reach [expr {$cb_pitch * $cb_rows / 2.0}]
set cb_y [expr {$gate_y + 4.4 + $cb_reach}]
set lead_y [expr {$cb_y - $cb_reach - 0.8}]

# TRUNK PLAN
# The boost rows are planned first. Every boost net on more than one track gets
# the lowest trunk column that is free over its height, so columns of amplifier
# nets are reused above the amplifier.
set planning 1
set boost_base $base
foreach spec $boost_rows {
    row {*}$spec
}
set base $boost_base
set planning 0
lappend plan_y(X) $lead_y
lappend plan_y(PBIAS) $ea_pbias_y

proc span {heights} {
    list [tcl::mathfunc::min {*}$heights] [tcl::mathfunc::max {*}$heights]
}

foreach net [array names trunk_x] {
    set heights $trunk_y($net)
    if {[info exists plan_y($net)]} {
        lappend heights {*}$plan_y($net)
    }
    lappend taken([expr {round(($trunk_x($net) - $edge_x - 0.6) / $column)}]) [span $heights]
}

proc pack {items first} {
    foreach item [lsort -real -index 1 $items] {
        lassign $item net low high
        for {set index $first} {[info exists ::taken($index)]} {incr index} {
            set free 1
            foreach used $::taken($index) {
                lassign $used used_low used_high
                if {$low < $used_high + 1.0 && $high > $used_low - 1.0} {
                    set free 0
                    break
                }
            }
            if {$free} break
        }
        lappend ::taken($index) [list $low $high]
        set ::trunk_x($net) [expr {$::edge_x + 0.6 + $::column * $index}]
    }
}

# The boost is sensitive to wiring on B and DN and on its sense nodes (SP, G), so
# these nets get the trunk columns next to the rows.
set near {B DN SP G}
set waiting {}
set waiting_near {}
foreach net [array names plan_y] {
    if {![info exists trunk_x($net)] && [llength $plan_y($net)] > 1} {
        if {$net in $near} {
            lappend waiting_near [list $net {*}[span $plan_y($net)]]
        } else {
            lappend waiting [list $net {*}[span $plan_y($net)]]
        }
    }
}
pack $waiting 0
pack $waiting_near [llength [array names taken]]
set columns [llength [array names taken]]
set row_x [expr {max($row_x, $edge_x + 1.8 + $column * $columns)}]

# BOOST ROWS
via 3 $trunk_x(PBIAS) $ea_pbias_y
lappend trunk_y(PBIAS) $ea_pbias_y
foreach spec $boost_rows {
    row {*}$spec
}
lappend trunk_y(X) $lead_y

# TRUNKS
# Trunks that share a column must stay apart
foreach net [array names trunk_y] {
    lassign [span $trunk_y($net)] low high
    set index [expr {round(($trunk_x($net) - $edge_x - 0.6) / $column)}]
    if {[info exists spans($index)]} {
        foreach {other other_low other_high} $spans($index) {
            if {$low < $other_high + 0.8 && $high > $other_low - 0.8} {
                error "trunks $net and $other overlap in column $index"
            }
        }
    }
    lappend spans($index) $net $low $high
}
foreach net [array names trunk_y] {
    set ys $trunk_y($net)
    vwire m4 $trunk_x($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# COMPENSATION AND COUPLING CAPACITORS
# The generator joins the units of a column only, so both plates are joined across
# here. The joining strips keep 1.64 um (TM1.b) and 0.6 um (M5.f) off the plates.
# Top plates (TopMetal1) are joined above the array, bottom plates (Metal5) below.
proc cap_array {name unit x y {rows 2}} {
    set params [dict merge [sg13g2::cap_cmim_defaults] [list w $unit l $unit nx 2 ny $rows doports 0]]
    set params [sg13g2::cap_cmim_check $params]
    getcell [magic::gencell_makecell sg13g2::cap_cmim {*}$params] child 0 0 parent [um $x] [um $y]
    identify $name

    set pitch [expr {$unit + 1.8}]
    set half [expr {$pitch / 2.0}]
    set reach [expr {$pitch * $rows / 2.0}]
    foreach side {-1 1} {
        set column [expr {$x + $side * $half}]
        rect m6 [expr {$column - 0.82}] [expr {$y + $reach}] [expr {$column + 0.82}] [expr {$y + $reach + 0.54}]
        rect m5 [expr {$column - 0.5}] [expr {$y - $reach - 0.3}] [expr {$column + 0.5}] [expr {$y - $reach}]
    }
    rect m6 [expr {$x - $half - 0.82}] [expr {$y + $reach + 0.54}] [expr {$x + $half + 0.82}] [expr {$y + $reach + 2.18}]
    rect m5 [expr {$x - $half - 0.5}] [expr {$y - $reach - 1.3}] [expr {$x + $half + 0.5}] [expr {$y - $reach - 0.3}]
}

set cap_x [expr {$right + 31.0}]
cap_array Cm $cm_unit $cap_x $cap_y
cap_array CB $cb_unit $cap_x $cb_y $cb_rows
set cm_pitch [expr {$cm_unit + 1.8}]

# GATE from the top plates of Cm down to its track
set stack_x [expr {$cap_x - $cm_pitch / 2.0}]
rect m6 [expr {$stack_x - 0.82}] [expr {$cap_y + $cm_pitch + 1.7}] [expr {$stack_x + 0.82}] [expr {$gate_y + 0.82}]
cut via5 [expr {$stack_x - 0.31}] [expr {$gate_y - 0.31}] [expr {$stack_x + 0.31}] [expr {$gate_y + 0.31}]
hwire m5 $gate_y [expr {$stack_x - 1.2}] $stack_x
via 4 [expr {$stack_x - 1.2}] $gate_y
hwire m4 $gate_y [expr {$stack_x - 2.0}] [expr {$stack_x - 1.2}]
via 3 [expr {$stack_x - 2.0}] $gate_y
hwire m3 $gate_y $edge_x [expr {$stack_x - 2.0}]

# VOUT from the bottom plates of Cm, and up a TopMetal1 strip on the right to the
# top plates of CB
set vout_y [expr {$cap_y - $cm_pitch - 0.8}]
via 4 $cap_x $vout_y
vwire m4 $cap_x $vout_y [expr {$vout_y - 2.0}]
set strip_x [expr {$cap_x + $cb_pitch + 2.4}]
rect m5 $cap_x [expr {$vout_y - 0.5}] [expr {$strip_x + 1.0}] [expr {$vout_y + 0.5}]
cut via5 [expr {$strip_x - 0.31}] [expr {$vout_y - 0.31}] [expr {$strip_x + 0.31}] [expr {$vout_y + 0.31}]
rect m6 [expr {$strip_x - 1.0}] [expr {$vout_y - 0.82}] [expr {$strip_x + 1.0}] [expr {$cb_y + $cb_reach + 2.18}]
rect m6 $cap_x [expr {$cb_y + $cb_reach + 0.54}] $strip_x [expr {$cb_y + $cb_reach + 2.18}]

# X from the bottom plates of CB to its trunk
hwire m5 $lead_y $trunk_x(X) $cap_x 0.6
via 4 $trunk_x(X) $lead_y

# TIE RING
# P+ ring on VSS, 1.5 um clear of everything inside
select top cell
lassign [box values] x1 y1 x2 y2
select clear
set x1 [expr {$x1 - 1.7}]
set y1 [expr {$y1 - 1.7}]
set x2 [expr {$x2 + 1.7}]
set y2 [expr {$y2 + 1.7}]
tap p $x1 $x2 $y1
tap p $x1 $x2 $y2
vtap p $x1 $y1 $y2
vtap p $x2 $y1 $y2

# VSS trunk down to the ring
set x $trunk_x(VSS)
vwire m4 $x $y1 [tcl::mathfunc::min {*}$trunk_y(VSS)]
via 3 $x $y1
hwire m3 $y1 $x [expr {$x + 0.6}]
via 2 [expr {$x + 0.6}] $y1
hwire m2 $y1 [expr {$x + 0.6}] [expr {$x + 1.2}]
via 1 [expr {$x + 1.2}] $y1

# PORTS
foreach net {VIN VSS DRV} {
    label_port $net m4 $trunk_x($net) [tcl::mathfunc::max {*}$trunk_y($net)]
}
foreach net {INP INN PBIAS GATE NBIAS QS QK} {
    label_port $net m3 [expr {$edge_x + 0.1}] $track_y($net)
}
label_port VOUT m4 $cap_x [expr {$vout_y - 2.0}]

# CUTS AND OUTPUT
foreach cut $cuts {
    rect {*}$cut
}
select top cell
puts "$cell: [box width] x [box height]"
gds write $gds
puts "wrote $gds"
quit -noprompt
