# Types out ldo_divider.sch and ldo_divider.sym: sixteen identical rhigh units, eight a half,
# and the feed-forward capacitor across the upper half.
source [file join [file dirname [info script]] table.tcl]

# DEVICES
# 3 um wide for matching, 8 x 80 um = 1920 um2 a half; 589 kOhm in all, 2 uA at 1.2 V
set devices {}
foreach half {upper lower} top {VOUT FB} bottom {FB VSS} first {1 9} {
    lappend devices [list "[string toupper $half] HALF"]
    for {set i 1} {$i <= 8} {incr i} {
        set plus [expr {$i == 1 ? $top : "$half[expr {$i - 1}]"}]
        set minus [expr {$i == 8 ? $bottom : "$half$i"}]
        lappend devices [list R[expr {$first + $i - 1}] rhigh [list $plus $minus VSS] {w=3e-6 l=80e-6 b=0} "matched unit"]
    }
}
lappend devices {"FEED-FORWARD CAPACITOR"}
lappend devices {CF1 cmim {VOUT FB} {w=22e-6 l=22e-6} "C_ff across the upper half, one of three 22 um units"}
lappend devices {CF2 cmim {VOUT FB} {w=22e-6 l=22e-6} "unit of C_ff"}
lappend devices {CF3 cmim {VOUT FB} {w=22e-6 l=22e-6} "unit of C_ff"}
lappend devices {"WIRE LOAD"}
lappend devices {C1 cpara {FB VSS} {C=10f} "FB route to the error amplifier"}

write_cell ldo_divider {VOUT FB VSS} $devices
