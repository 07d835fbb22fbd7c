# SETUP
set cell ldo_core
if {[info exists env(CORE_CELL)]} {set cell $env(CORE_CELL)}
set gds build/layout/$cell.gds

drc off
crashbackups stop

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

# DEVICE DRAWING
# With the gate contact on top only, the kit's generator puts the diffusion centre
# 0.095 um below the cell origin, the source and drain strips l/2 + 0.19 um off the
# gate centre, and the gate pad on Metal2 from 0.075 to 0.365 um above the diffusion.
proc mos {name kind w l x y {flip 0}} {
    set device sg13_hv_${kind}mos
    set narrow [expr {$w < 0.5}]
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

    # On a 0.3u finger the generator's Metal1 pads under Via1 are too small (M1.d), and
    # at l 0.45 too close to the gate pad (M1.b). A finger under 0.5 um is drawn without
    # Via1, and its contacts are led out on Metal1 to Via1 clear of the gate.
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

# DEVICE TABLE
# name {finger width, length, drain, gate, source} in um. A device of n fingers is
# named n times in its row, so a size change is an edit here and, for a new finger
# count, in the row.
set device {
    M1   {1 13 TAIL PBIAS VIN}
    M2   {2.2 0.45 SENSE GATE VIN}
    M3   {6 4 TAIL PBIAS SENSE}
    M4   {10 2 NA INP TAIL}
    M5   {10 2 NB INN TAIL}
    M6   {3 6 NA NA VSS}
    M7   {3 6 NB NB VSS}
    M8   {3 6 NC NB VSS}
    M9   {8 1 DRV VCAS NC}
    M10  {3 6 NP NA VSS}
    M11  {5 5 NP NP VIN}
    M12  {5 5 DRV NP VIN}
    M13  {1 4 VCAS PBIAS VIN}
    M14  {1 20 VCAS VCAS VSS}
    MBD  {2 0.5 BST BST VIN}
    MBT  {2 0.5 TB BST VIN}
    MQA  {4 1 QA INP TB}
    MQB  {4 1 QB INN TB}
    MQBD {1 0.5 QB QB VSS}
    MQBO {1 0.5 DRV QB VSS}
    MQAD {1 0.5 QA QA VSS}
    MQAO {1 0.5 QP QA VSS}
    MQPD {2 0.5 QP QP VIN}
    MQPO {2 0.5 DRV QP VIN}
    MCN  {4 0.5 DP G X}
    MCP  {8 0.5 DN GP X}
    MB1  {1 8 VGN PBIAS VIN}
    MNY  {4 0.5 VGN VGN Y}
    MPY  {8 0.5 GP GP Y}
    MSN  {4 0.5 SP VGN X}
    MSD  {2 0.5 SP SP VIN}
    MSM  {2 0.5 G SP VIN}
    MNG  {4 0.5 G G YG}
    MPG  {8 0.5 GP GP YG}
    MDP  {3 0.5 DP DP VIN}
    MPM  {3 0.5 T1 DP VIN}
    MS1F {2 0.5 BNF INN T1}
    MS1R {2 0.5 RLF INP T1}
    MTHF {1 4 BNF NBIAS VSS}
    MBNF {2 0.5 BNF BNF VSS}
    MKAF {0.6 0.5 VIN VK BNF}
    MBOF {2 0.5 BOOST BNF VSS}
    MDN  {4 0.5 DN DN VSS}
    MNM  {4 0.5 RP DN VSS}
    MRPD {3 0.5 RP RP VIN}
    MRPC {3 0.5 T2 RP VIN}
    MS2R {2 0.5 BNR INP T2}
    MS2F {2 0.5 RLR INN T2}
    MTHR {1 4 BNR NBIAS VSS}
    MBNR {2 0.5 BNR BNR VSS}
    MKAR {1 0.5 VIN VK BNR}
    MBOR {2 0.5 BOOST BNR VSS}
    MRLF {2 0.5 RLF RLF VSS}
    MRFO {2 0.5 BNF RLF VSS}
    MRLR {2 0.5 RLR RLR VSS}
    MRRO {2 0.5 BNR RLR VSS}
    MKI  {0.3 30 VK PBIAS VIN}
    MKR1 {7 0.5 VK VK VKM}
    MKR2 {7 0.5 VKM VKM VSS}
}
set string {w 0.5 l 58 segments 4 pitch 0.8}   ;# RGP1 to RGP4 in series, GP to VSS
set cm_unit 22.0
set cb_unit 22.6
set cb_rows 4
set cgp_unit 26.0

# ROW PLAN
# A row is {kind tie fingers}. A finger is a device's name, "dummy" (sized as its
# nearest device, tied to its well), or "well:NET", which starts a new NWell on NET
# for devices whose bulk is their own source. ":f" flips a finger, so that the second
# half of a ratio group mirrors the first.
# Amplifier rows, bottom up: the NMOS mirrors on a common centroid over two rows, the
# cascode and its bias diode, the PMOS mirror, the tail with the pass copy, and the
# input pair in its own well on TAIL, ABBA between dummies.
set ea_rows {
    {n VSS {dummy M10 M6 M7 M8 dummy}}
    {n VSS {dummy:f M8:f M7:f M6:f M10:f dummy:f}}
    {n VSS {M9 M14}}
    {p VIN {dummy M11 M12 M12:f M11:f dummy:f}}
    {p VIN {M1 M13 M2 M3 M3 M3 M3}}
    {p TAIL {dummy M4 M5 M5:f M4:f dummy:f}}
}

# Boost rows above them: the pull-down (gain 4) and pull-up (gain 1) mirrors of the boost
# pair, the pair on a common centroid in its own well on TB, the tail mirror (gain 3) and
# the pull-up (gain 4), then ldo_boost. Its rows on BNF and BNR (outputs of gain 2,
# keep-alive followers, threshold units, return rejection, steering pairs in wells T1 and T2) lie together,
# and the mirrors of gain 4 lie below the detector's rows.
set boost_rows {
    {n VSS {dummy MQBO MQBO MQBD MQBO:f MQBO:f dummy:f MQAD MQAO:f dummy:f}}
    {p TB {dummy MQA MQB MQB MQA MQA:f MQB:f MQB:f MQA:f dummy:f}}
    {p VIN {dummy MBT MBD MBT MBT MBT:f MBT:f MBD:f MBT:f dummy:f MQPO MQPO MQPD MQPO:f MQPO:f dummy:f}}
    {n VSS {dummy MBOF MBNF MBOF:f dummy:f MBOR MBNR MBOR:f dummy:f}}
    {n VSS {MKR1 MKR1:f MKR2 MKR2:f MKAF MKAR}}
    {n VSS {dummy MTHR MTHR:f MTHR MTHR:f dummy:f dummy MTHF MTHF:f MTHF MTHF:f dummy:f}}
    {n VSS {dummy MDN MNM:f dummy:f dummy MRLF MRFO:f dummy:f dummy MRLR MRRO:f dummy:f}}
    {p T1 {dummy MS1F MS1R MS1R:f MS1F:f dummy:f well:T2 dummy MS2R MS2F MS2F:f MS2R:f dummy:f}}
    {p VIN {dummy MPM MPM MDP MPM MPM MPM:f MPM:f MDP:f MPM:f MPM:f dummy:f
            dummy MRPC MRPC MRPD MRPC MRPC MRPC:f MRPC:f MRPD:f MRPC:f MRPC:f dummy:f}}
    {n VSS {dummy MCN MNG MCN:f dummy:f dummy MNY MSN:f dummy:f}}
    {p X {MCP MCP:f well:Y MPY well:YG MPG}}
    {p VIN {dummy MSD MSM:f dummy:f MB1 MKI}}
}

# Every finger names a table entry, and every entry is drawn
foreach spec [concat $ea_rows $boost_rows] {
    foreach token [lindex $spec 2] {
        set name [lindex [split $token :] 0]
        if {$name ni {dummy well}} {
            dict exists $device $name || error "row finger $name is not in the device table"
            incr fingers_of($name)
        }
    }
}
foreach name [dict keys $device] {
    if {![info exists fingers_of($name)]} {
        error "$name of the device table is in no row"
    }
}

# Fingers get their sizes and nets from the table, and a row's tracks follow the order
# in which its nets first appear: tie, sources and drains below, gates above.
proc expand {spec} {
    lassign $spec kind tie tokens
    set below [list $tie]
    set above {}
    set fingers {}
    foreach token $tokens {
        lassign [split $token :] name option
        if {$name eq "well"} {
            lappend fingers [list well $option]
            if {$option ni $below} {lappend below $option}
            continue
        }
        set flip [expr {$option eq "f"}]
        if {$name eq "dummy"} {
            lappend fingers [list dummy {} {} {} {} {} $flip]
            continue
        }
        lassign [dict get $::device $name] w l drain gate source
        if {$::fingers_of($name) > 1} {
            set name ${name}_[expr {[incr ::finger_index($name)] - 1}]
        }
        lappend fingers [list $name $w $l $drain $gate $source $flip]
        foreach net [list $drain $source] {
            if {$net ni $below} {lappend below $net}
        }
        if {$gate ni $above} {lappend above $gate}
    }

    # A dummy takes the size of the nearest device in its own well, the next one first.
    # It is at least 1 um wide, because a narrower dummy's drain pad, which no track
    # reaches, is under the Metal2 minimum area (M2.d).
    set count [llength $fingers]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $fingers $i] name w l drain gate source flip
        if {$name ne "dummy"} continue
        foreach step {1 -1} {
            for {set j [expr {$i + $step}]} {$j >= 0 && $j < $count} {incr j $step} {
                set other [lindex $fingers $j]
                if {[lindex $other 0] eq "well"} break
                if {[lindex $other 0] ne "dummy"} {
                    lassign $other - w l
                    lset fingers $i [list dummy [expr {max($w, 1.0)}] $l {} {} {} $flip]
                    break
                }
            }
            if {[lindex $fingers $i 1] ne ""} break
        }
        if {[lindex $fingers $i 1] eq ""} {
            error "dummy with no device beside it in a $kind row on $tie"
        }
    }
    list $kind $tie $below $above $fingers
}

set ea_specs {}
foreach spec $ea_rows {
    lappend ea_specs [expand $spec]
}
set boost_specs {}
foreach spec $boost_rows {
    lappend boost_specs [expand $spec]
}

# RHIGH SEGMENT
# Magic's rhigh generator leaves nSD and EXTBlock out of its GDS, so the segment is
# drawn by the kit's PCell in KLayout and read in read-only, which writes it unchanged.
# KLayout's warnings go to its output, because exec fails on anything written to stderr.
set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
set segment rhigh_gp
set segment_gds [file join [file dirname $gds] $segment.gds]
exec env KLAYOUT_PATH=$kit/libs.tech/klayout klayout -zz -r layout/rhigh.py \
    -rd width=[dict get $string w] -rd length=[dict get $string l] \
    -rd output=$segment_gds -rd name=$segment 2>@1
gds readonly true
gds read $segment_gds
gds readonly false

cellname create $cell
load $cell

# ROWS
# A row is one line of single-finger devices with their gates up. Its source and
# drain tracks and its tap strip lie below it, and its gate tracks above it. Tracks
# run on Metal3, device strips reach them on Metal2, and Metal4 trunks join the rows.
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
set to_edge {INP INN PBIAS NBIAS GATE BST BOOST}   ;# port tracks that run out to the left edge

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
        set well_net $tie
        foreach finger [linsert $fingers 0 [list well $tie]] {
            lassign $finger name w l drain gate source
            if {$name eq "well"} {
                set well_net $w
                set ends [list below $w]
            } elseif {$name eq "dummy"} {
                set ends [list below $well_net]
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
            lassign [list $well_net $well_net $well_net] drain gate source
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
        } else {
            lappend ::loose_y($net) $y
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
foreach spec $ea_specs {
    row {*}$spec
}
set gate_y $track_y(GATE)

# CAPACITOR HEIGHTS
# Cm is a 2 x 2 and CB a 2 x 4 array of cap_cmim units in one column, since the
# generator stops at 30 um a side. CB sits above Cm, with its Metal5 plates led out
# from their lower edge to the trunk of X.
set cap_y [expr {$gate_y - 28.0}]
set cb_pitch [expr {$cb_unit + 1.8}]
set cb_reach [expr {$cb_pitch * $cb_rows / 2.0}]
set cb_y [expr {$gate_y + 4.4 + $cb_reach}]
set lead_y [expr {$cb_y - $cb_reach - 0.8}]

# TRUNK PLAN
# The boost rows are planned first. Every boost net on more than one track gets
# the lowest trunk column that is free over its height, so columns of amplifier
# nets are reused above the amplifier. Nets that the amplifier's rows share with
# the boost (PBIAS and the inputs) join their trunks too.
set planning 1
set boost_base $base
foreach spec $boost_specs {
    row {*}$spec
}
set top_y $base
set base $boost_base
set planning 0
lappend plan_y(X) $lead_y
foreach net [array names loose_y] {
    if {[info exists plan_y($net)]} {
        lappend plan_y($net) {*}$loose_y($net)
        set shared($net) $loose_y($net)
    }
}

# GP string along x above the rows, with CGP at its right end. GP and VSS both end
# on the left, GP on the lowest segment and VSS on the highest.
set string_x [expr {$row_x + 2.5}]
set string_y [expr {$top_y + 3.0}]
set segment_pitch [dict get $string pitch]
set segments [dict get $string segments]
set string_w [dict get $string w]
set string_l [dict get $string l]
set gp_y [expr {$string_y + $string_w / 2.0}]
set vss_y [expr {$string_y + $segment_pitch * ($segments - 1) + $string_w / 2.0}]
lappend plan_y(GP) $gp_y
lappend plan_y(VSS) $vss_y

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

# The detector's nodes get the trunk columns next to the rows
set near {DN DP SP G}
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
set string_x [expr {max($string_x, $row_x + 2.5)}]

# BOOST ROWS
foreach net [array names shared] {
    foreach y $shared($net) {
        via 3 $trunk_x($net) $y
        lappend trunk_y($net) $y
    }
}
foreach spec $boost_specs {
    row {*}$spec
}
lappend trunk_y(X) $lead_y

# GP STRING
# The segments' implants and EXTBlock merge at this pitch. Their Metal1 pads are
# joined in turn at the right and left ends into one series string.
for {set k 0} {$k < $segments} {incr k} {
    getcell $segment child 0 0 parent [um $string_x] [um [expr {$string_y + $segment_pitch * $k}]]
    identify RGP[expr {$k + 1}]
}
for {set k 0} {$k < $segments - 1} {incr k} {
    set pad_x [expr {$k % 2 ? $string_x - 0.41 : $string_x + $string_l + 0.15}]
    set low [expr {$string_y + $segment_pitch * $k + 0.02}]
    rect m1 $pad_x $low [expr {$pad_x + 0.26}] [expr {$low + $segment_pitch + 0.46}]
}
foreach y [list $gp_y $vss_y] {
    rect m1 [expr {$string_x - 1.3}] [expr {$y - 0.15}] [expr {$string_x - 0.2}] [expr {$y + 0.15}]
    via 1 [expr {$string_x - 1.1}] $y
    hwire m2 $y [expr {$string_x - 1.7}] [expr {$string_x - 1.1}]
    via 2 [expr {$string_x - 1.7}] $y
}

# GP CAPACITOR
# Its top plate reaches GP's track on a TopMetal1 tab, and its bottom plate VSS's
# track on a Metal5 tab, both left of the unit.
set cgp_params [sg13g2::cap_cmim_check [dict merge [sg13g2::cap_cmim_defaults] \
    [list w $cgp_unit l $cgp_unit nx 1 ny 1 doports 0]]]
set cgp_half [expr {$cgp_unit / 2.0 + 0.6}]
set cgp_x [expr {$string_x + $string_l + 3.0 + $cgp_half}]
set cgp_y [expr {$gp_y + $cgp_unit / 2.0 - 1.7}]   ;# tab wholly on the top plate
getcell [magic::gencell_makecell sg13g2::cap_cmim {*}$cgp_params] child 0 0 parent [um $cgp_x] [um $cgp_y]
identify CGP

set tab_x [expr {$cgp_x - $cgp_half - 1.2}]
rect m6 [expr {$tab_x - 0.82}] [expr {$gp_y - 0.82}] [expr {$cgp_x - $cgp_half + 1.5}] [expr {$gp_y + 0.82}]
cut via5 [expr {$tab_x - 0.31}] [expr {$gp_y - 0.31}] [expr {$tab_x + 0.31}] [expr {$gp_y + 0.31}]
hwire m5 $gp_y [expr {$tab_x - 1.2}] $tab_x
via 4 [expr {$tab_x - 1.2}] $gp_y
hwire m4 $gp_y [expr {$tab_x - 2.0}] [expr {$tab_x - 1.2}]
via 3 [expr {$tab_x - 2.0}] $gp_y
hwire m3 $gp_y $trunk_x(GP) [expr {$tab_x - 2.0}]
via 3 $trunk_x(GP) $gp_y
lappend trunk_y(GP) $gp_y

rect m5 [expr {$tab_x - 0.3}] [expr {$vss_y - 0.3}] [expr {$cgp_x - $cgp_half + 0.1}] [expr {$vss_y + 0.3}]
via 4 $tab_x $vss_y
hwire m4 $vss_y [expr {$tab_x - 0.8}] $tab_x
via 3 [expr {$tab_x - 0.8}] $vss_y
hwire m3 $vss_y $trunk_x(VSS) [expr {$tab_x - 0.8}]
via 3 $trunk_x(VSS) $vss_y
lappend trunk_y(VSS) $vss_y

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
foreach net {INP INN PBIAS NBIAS GATE BST BOOST} {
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
