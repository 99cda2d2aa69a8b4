# Magic script for the bank: kit generators, hand-placed, wired by coordinates (um).
# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/bank.tcl

# HELPERS
# The p tank is drawn at x < 0 and the n tank as its mirror image, so both ports see the same wiring.
proc x {side u} {expr {$side * $u}}

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc mrect {side layer u1 y1 u2 y2} {
    rect $layer [x $side $u1] $y1 [x $side $u2] $y2
}

# Vias from metal `low` up to metal `high` (6 is TopMetal1) over one box.
proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level < $high} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

proc mstack {side low high u1 y1 u2 y2} {
    stack $low $high [x $side $u1] $y1 [x $side $u2] $y2
}

proc label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Device with its bounding box's lower left corner at (left, bottom); offset is the generator's
# margin from its origin to that corner.
proc device {generator name left bottom offset args} {
    box [expr {$left + $offset}]um [expr {$bottom + $offset}]um [expr {$left + $offset}]um [expr {$bottom + $offset}]um
    magic::gencell sg13g2::$generator $name {*}$args
}

# Mirrored placement: width is the bounding box's width.
proc mdevice {side generator name u bottom width offset args} {
    set left [expr {$side > 0 ? $u : -($u + $width)}]
    device $generator $name $left $bottom $offset {*}$args
}

set NMOS_OFFSET 0.42
set PMOS_OFFSET 0.77
set RES_OFFSET 0.18
set SIDES {p -1 n 1}
# Contacts at both gate ends keep pSD clear of the gates. The ring has no metal on its top side, so
# the gate bar leaves the ring on metal1 and takes its via outside.
set NMOS {guard 1 topc 1 botc 1 conn_gates 1 viagate 0 full_metal 0 gtc 0}
set PMOS {guard 1 topc 1 botc 1 conn_gates 1 viagate 0 full_metal 0 gbc 0 viasrc 0 viadrn 0}

drc off
load bank -force
select top cell

# VARACTOR SLICES
# Six slices a tank in two rows of three. Each slice has its 500 fF coupling capacitor on top, the
# varactor and its 3 kOhm gate feed below, a vctrl bus over the varactors and one tap bus a column.
set ROWS {100 {1 2 3} 66 {4 5 6}}
foreach {sy slices} $ROWS {
    foreach slice $slices column {0 1 2} {
        set su [expr {3 + 21 * $column}]
        set outer [expr {$slice == 1 || $slice == 6}]
        foreach {tank side} $SIDES {
            # devices
            if {$outer} {
                mdevice $side sg13_hv_nmos xv${tank}$slice [expr {$su + 1.0}] [expr {$sy + 1.5}] 6.18 $NMOS_OFFSET \
                    w 3.825 l 0.7 nf 4 {*}$NMOS
                set strips 5
                set bar [expr {$sy + 6.48}]
            } else {
                mdevice $side sg13_hv_nmos xv${tank}$slice [expr {$su + 1.0}] [expr {$sy + 1.5}] 5.10 $NMOS_OFFSET \
                    w 4.235 l 0.7 nf 3 {*}$NMOS
                set strips 4
                set bar [expr {$sy + 6.89}]
            }
            mdevice $side rppd xrg${tank}$slice [expr {$su + 9.0}] [expr {$sy + 0.6}] 1.98 $RES_OFFSET w 0.5 l 5.5 bar 0
            mdevice $side cap_cmim xcc${tank}$slice $su [expr {$sy + 10}] 19.5 0 w 18.3 l 18.3

            # vctrl on every source and drain strip
            for {set strip 0} {$strip < $strips} {incr strip} {
                set u [expr {$su + 1.83 + 1.08 * $strip}]
                mstack $side 2 3 $u [expr {$sy + 3.6}] [expr {$u + 0.2}] [expr {$sy + 4.4}]
            }

            # gate, gate feed and coupling capacitor's bottom plate
            mrect $side metal1 [expr {$su + 3.45}] $bar [expr {$su + 3.75}] [expr {$sy + 9.2}]
            mstack $side 1 2 [expr {$su + 3.35}] [expr {$sy + 8.6}] [expr {$su + 3.85}] [expr {$sy + 9.2}]
            mrect $side metal2 [expr {$su + 3.4}] [expr {$sy + 8.6}] [expr {$su + 11.6}] [expr {$sy + 9.2}]
            mrect $side metal2 [expr {$su + 9.81}] [expr {$sy + 7.325}] [expr {$su + 10.17}] [expr {$sy + 9.2}]
            mstack $side 2 5 [expr {$su + 11.0}] [expr {$sy + 8.6}] [expr {$su + 11.6}] [expr {$sy + 9.2}]
            mrect $side metal5 [expr {$su + 11.0}] [expr {$sy + 8.6}] [expr {$su + 11.6}] [expr {$sy + 10.3}]

            # tap bus of this column
            set bus [expr {$sy - 1.0 - 1.2 * $column}]
            mrect $side metal2 [expr {$su + 9.81}] $bus [expr {$su + 10.17}] [expr {$sy + 1.715}]
            mstack $side 2 4 [expr {$su + 9.79}] $bus [expr {$su + 10.19}] [expr {$bus + 0.6}]

            # ground rail to the guard rings; the strap to the gate feed's ring spans the ring's
            # whole foot, so no gap under 0.22 um (M1.e) is left between the ring and the 0.5 um rail
            mrect $side metal1 [expr {$su + 3.0}] $sy [expr {$su + 3.6}] [expr {$sy + 2.0}]
            mrect $side metal1 [expr {$su + 9.1}] $sy [expr {$su + 10.88}] [expr {$sy + 0.8}]
        }
    }
    rect metal3 -64.5 [expr {$sy + 3.5}] 67.0 [expr {$sy + 4.5}]
    rect metal1 -64.5 $sy 68.6 [expr {$sy + 0.5}]
    foreach column {0 1 2} tap [expr {$sy > 80 ? {1 2 3} : {4 5 6}}] {
        set bus [expr {$sy - 1.0 - 1.2 * $column}]
        # Every bus runs on under the n plate strap as far as it passes under the p strap.
        set trunk [expr {-66.0 - 1.2 * ($tap - 1)}]
        rect metal4 [expr {$trunk - 0.6}] $bus 61.5 [expr {$bus + 0.6}]
        stack 3 4 [expr {$trunk - 0.6}] $bus $trunk [expr {$bus + 0.6}]
    }
    # tank plate strap of the row
    foreach {tank side} $SIDES {
        mrect $side metal6 3.8 [expr {$sy + 18}] 63.7 [expr {$sy + 21}]
    }
}
rect metal4 66.4 69.5 67.0 104.5
stack 3 4 66.4 69.5 67.0 70.5
stack 3 4 66.4 103.5 67.0 104.5

# SWITCHED CAPACITORS
# The fixed capacitor is split into two halves drawn in opposite directions, so each port has a top
# plate and a bottom plate on it. The binary capacitors sit on one row, their switches stacked on the
# axis below with the widest on top, and each bit's plate runs down on metal4 at the capacitor's centre.
set FIXED 11.22
set CAPS {3 13.65 2 9.6 1 6.95 0 5.08}
set u [expr {3.0 + $FIXED + 1.2 + 1.5}]
foreach {bit size} $CAPS {
    set centre($bit) [expr {$u + ($size + 1.2) / 2.0}]
    foreach {tank side} $SIDES {
        mdevice $side cap_cmim xc${tank}$bit $u 45 [expr {$size + 1.2}] 0 w $size l $size
    }
    set u [expr {$u + $size + 1.2 + 1.5}]
}
foreach {tank side} $SIDES {
    mdevice $side cap_cmim xcfix$tank 3.0 45 [expr {$FIXED + 1.2}] 0 w $FIXED l $FIXED
    mrect $side metal6 3.8 46.5 61.0 49.5
    mrect $side metal6 58.0 46.5 61.0 128.0
}

# fixed halves: each bottom plate crosses to the other port below the tap buses
set top [expr {45 + $FIXED + 1.2}]
rect metal5 -13.0 [expr {$top - 1.0}] -12.0 60.3
rect metal5 -13.0 59.5 10.0 60.3
stack 5 6 9.0 59.5 10.0 60.3
rect metal6 8.0 [expr {$top - 2.0}] 11.0 60.8
rect metal5 12.0 [expr {$top - 1.0}] 13.0 61.8
rect metal5 -10.0 61.0 13.0 61.8
stack 5 6 -10.0 61.0 -9.0 61.8
rect metal6 -11.0 [expr {$top - 2.0}] -8.0 62.3

# switches: bit 3 on top
set GATES {0 -2.25 1 2.25 2 -6.75 3 6.75}
array set gate_line $GATES
set SWITCHES {0 4 4.0 1 8 14.0 2 16 24.0 3 32 34.0}
foreach {bit fingers by} $SWITCHES {
    set width [expr {5.18 + 0.83 * ($fingers - 4)}]
    set bx [expr {-$width / 2.0}]
    device sg13_hv_nmos xsw$bit $bx $by $NMOS_OFFSET w 4 l 0.45 nf $fingers {*}$NMOS viasrc 0 viadrn 0

    # Sources leave the device downwards and drains upwards, each from one via at the end of its
    # metal1 strip to a metal2 bus of its own. Full-length metal2 strips and buses across the device
    # would add about 10 fF between the switch's plates. Odd bits take their drains to the p side and
    # even bits to the n side, so the extra drain strip of an even finger count alternates between
    # the tanks.
    set drain_side [expr {$bit % 2 ? -1 : 1}]
    set low [expr {$by - 1.3}]
    set high [expr {$by + 6.6}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set sx [expr {$bx + 0.78 + 0.83 * $strip}]
        if {$strip % 2} {
            stack 1 2 $sx [expr {$by + 1.08}] [expr {$sx + 0.3}] [expr {$by + 1.48}]
            rect metal2 $sx $low [expr {$sx + 0.3}] [expr {$by + 1.48}]
        } else {
            stack 1 2 $sx [expr {$by + 4.54}] [expr {$sx + 0.3}] [expr {$by + 4.94}]
            rect metal2 $sx [expr {$by + 4.54}] [expr {$sx + 0.3}] [expr {$high + 0.6}]
        }
    }
    set c $centre($bit)
    foreach y [list $low $high] side [list [expr {-$drain_side}] $drain_side] {
        rect metal2 [x [expr {-$side}] [expr {-$bx - 0.78}]] $y [x $side [expr {$c + 0.2}]] [expr {$y + 0.6}]
        mstack $side 2 4 [expr {$c - 0.2}] $y [expr {$c + 0.2}] [expr {$y + 0.6}]
        mrect $side metal4 [expr {$c - 0.2}] -0.2 [expr {$c + 0.2}] 44.0
        mstack $side 4 5 [expr {$c - 0.2}] 43.4 [expr {$c + 0.2}] 44.0
        mrect $side metal5 [expr {$c - 0.2}] 43.4 [expr {$c + 0.2}] 45.3
    }

    # gate from its control line, passing under the drain bus
    set g $gate_line($bit)
    rect metal1 -0.15 [expr {$by + 5.15}] 0.15 [expr {$by + 8.1}]
    stack 1 3 -0.25 [expr {$by + 7.6}] 0.25 [expr {$by + 8.1}]
    rect metal3 [expr {min($g - 0.2, -0.25)}] [expr {$by + 7.6}] [expr {max($g + 0.2, 0.25)}] [expr {$by + 8.1}]
    stack 3 4 [expr {$g - 0.2}] [expr {$by + 7.6}] [expr {$g + 0.2}] [expr {$by + 8.1}]
    rect metal4 [expr {$g - 0.2}] -32.65 [expr {$g + 0.2}] [expr {$by + 8.1}]
}

# BIAS RESISTORS AND INVERTERS
# Each bit's 10 kOhm pair hangs below its plate line, and the bias lines run on metal5 under them,
# the widest bit lowest so that no line crosses another bit's drop.
set BIAS {3 -22.4 2 -23.6 1 -24.8 0 -26.0}
foreach {bit top} $BIAS {
    set c $centre($bit)
    foreach {tank side} $SIDES {
        mdevice $side rppd xr${tank}$bit [expr {$c - 0.99}] -20.54 1.98 $RES_OFFSET w 0.5 l 19.2 bar 0
        mrect $side metal2 [expr {$c - 0.2}] -0.2 [expr {$c + 0.2}] 0.4
        mstack $side 2 4 [expr {$c - 0.2}] -0.2 [expr {$c + 0.2}] 0.4
        mrect $side metal2 [expr {$c - 0.3}] -19.9 [expr {$c + 0.3}] -19.3
        mstack $side 2 5 [expr {$c - 0.3}] -19.9 [expr {$c + 0.3}] -19.3
        mrect $side metal5 [expr {$c - 0.3}] [expr {$top - 0.6}] [expr {$c + 0.3}] -19.3
    }
    rect metal5 [expr {-$c - 0.3}] [expr {$top - 0.6}] [expr {$c + 0.3}] $top
}

set YN -34.5
set YP -30.9
foreach {bit top} $BIAS {
    set ox [expr {$gate_line($bit) - 1.85}]
    device sg13_hv_nmos xin$bit [expr {$ox - $NMOS_OFFSET}] [expr {$YN - $NMOS_OFFSET}] $NMOS_OFFSET \
        w 0.5 l 0.45 nf 1 {*}$NMOS viasrc 0 viadrn 0
    device sg13_hv_pmos xip$bit [expr {$ox - $PMOS_OFFSET}] [expr {$YP - $PMOS_OFFSET}] $PMOS_OFFSET \
        w 1 l 0.45 nf 1 {*}$PMOS

    # input: the facing gate bars, joined on metal1
    rect metal1 [expr {$ox + 0.8}] [expr {$YN + 1.23}] [expr {$ox + 1.2}] [expr {$YP + 0.45}]
    rect metal1 [expr {$ox + 0.8}] [expr {$YN + 1.7}] [expr {$ox + 2.2}] [expr {$YN + 2.5}]
    stack 1 4 [expr {$ox + 1.6}] [expr {$YN + 1.85}] [expr {$ox + 2.1}] [expr {$YN + 2.35}]

    # output to the bias line
    stack 1 2 [expr {$ox + 0.38}] [expr {$YN + 0.66}] [expr {$ox + 0.64}] [expr {$YN + 1.02}]
    stack 1 2 [expr {$ox + 0.38}] [expr {$YP + 0.66}] [expr {$ox + 0.64}] [expr {$YP + 1.52}]
    rect metal2 [expr {$ox + 0.38}] [expr {$YN + 0.66}] [expr {$ox + 0.64}] $top
    stack 2 5 [expr {$ox + 0.31}] [expr {$top - 0.6}] [expr {$ox + 0.71}] $top

    # sources to the guard rings
    rect metal1 [expr {$ox + 1.21}] [expr {$YN + 0.66}] [expr {$ox + 1.93}] [expr {$YN + 1.02}]
    rect metal1 [expr {$ox + 1.21}] [expr {$YP + 0.8}] [expr {$ox + 1.93}] [expr {$YP + 1.4}]
}
rect metal1 -9.8 [expr {$YP + 2.1}] 8.0 [expr {$YP + 2.6}]
rect metal1 -9.8 [expr {$YN - 0.5}] 8.0 [expr {$YN + 0.0}]

# TAP LADDER AND TAP CAPACITORS
# Tap trunks run down the left edge on metal3. Each 1 pF tap capacitor takes its tap on TopMetal1
# from a via stack beside it, and its bottom plate is ground.
set TAP_CAPS {3 -58.9 -70.0 -40.6 1 -30.2 -70.0 -38.2 2 3.0 -70.0 -37.0 4 31.7 -70.0 -39.4 5 -30.2 -108.0 -73.4 6 3.0 -108.0 -74.6}
foreach {tap left bottom line} $TAP_CAPS {
    device cap_cmim xct$tap $left $bottom 0 w 26 l 26
    set trunk [expr {-66.0 - 1.2 * ($tap - 1)}]
    set sx [expr {$left + 13.1}]
    rect metal4 [expr {$trunk - 0.6}] $line [expr {$sx + 0.5}] [expr {$line + 0.6}]
    stack 3 4 [expr {$trunk - 0.6}] $line $trunk [expr {$line + 0.6}]
    stack 4 6 [expr {$sx - 0.5}] [expr {$line - 0.2}] [expr {$sx + 0.5}] [expr {$line + 0.8}]
    rect metal6 [expr {$sx - 0.9}] [expr {$bottom + 26.0}] [expr {$sx + 0.9}] [expr {$line + 1.0}]
}
foreach tap {1 2 3 4 5 6} {
    set trunk [expr {-66.0 - 1.2 * ($tap - 1)}]
    rect metal3 [expr {$trunk - 0.6}] -110.0 $trunk [expr {100 - 1.0 - 1.2 * (($tap - 1) % 3) - 34 * (($tap - 1) / 3) + 0.6}]
}

# bottom plates to ground
rect metal5 -31.8 -60.0 -30.1 -55.0
rect metal5 -3.1 -60.0 3.1 -55.0
rect metal5 30.1 -60.0 31.8 -55.0
rect metal5 -26.0 -81.0 -24.0 -69.9
rect metal5 24.0 -81.0 26.0 -69.9
rect metal5 -1.3 -56.0 -0.7 -34.5
stack 1 5 -1.3 -35.0 -0.7 -34.5

# ladder: 200 uA from vcc, with the taps at alternate ends of the resistors
set LADDER {0 1.17 -105.0 1 1.83 -105.0 2 1.83 -105.0 3 1.83 -105.0 4 1.83 -105.0 5 1.83 -105.0 6 9.09 -112.26}
foreach {index length bottom} $LADDER {
    set left [expr {-61.0 + 3.5 * $index}]
    device rppd xrl$index $left $bottom $RES_OFFSET w 0.5 l $length bar 0
    set pad($index) [expr {$left + 0.81}]
    set bottom_pad($index) [expr {$bottom + 0.745}]
    set top_pad($index) [expr {$bottom + $length + 1.225}]
}
# Pairs joined at their bottom heads drop to their tap line, pairs joined at their top heads rise to it.
foreach {first tap line end} {0 6 -106.6 bottom 2 4 -107.8 bottom 4 2 -109.0 bottom 1 5 -99.4 top 3 3 -98.2 top 5 1 -97.0 top} {
    set second [expr {$first + 1}]
    set y [expr {$end eq "top" ? $top_pad($first) : $bottom_pad($first)}]
    rect metal2 $pad($first) $y [expr {$pad($second) + 0.36}] [expr {$y + 0.37}]
    if {$end eq "top"} {
        rect metal2 $pad($first) $y [expr {$pad($first) + 0.36}] [expr {$line + 0.6}]
    } else {
        rect metal2 $pad($first) $line [expr {$pad($first) + 0.36}] [expr {$y + 0.37}]
    }
    stack 2 4 [expr {$pad($first) - 0.02}] $line [expr {$pad($first) + 0.38}] [expr {$line + 0.6}]
    set trunk [expr {-66.0 - 1.2 * ($tap - 1)}]
    rect metal4 [expr {$trunk - 0.6}] $line [expr {$pad($first) + 0.38}] [expr {$line + 0.6}]
    stack 3 4 [expr {$trunk - 0.6}] $line $trunk [expr {$line + 0.6}]
}
# ladder foot to its guard ring and the tap capacitors' ground plates
rect metal1 [expr {$pad(6) - 0.05}] -112.2 [expr {$pad(6) + 0.41}] [expr {$bottom_pad(6) + 0.2}]
rect metal2 $pad(6) [expr {$bottom_pad(6) - 0.3}] [expr {$pad(6) + 0.36}] [expr {$bottom_pad(6) + 0.37}]
stack 2 5 [expr {$pad(6) - 0.02}] [expr {$bottom_pad(6) - 0.3}] [expr {$pad(6) + 0.38}] [expr {$bottom_pad(6) + 0.3}]
rect metal5 [expr {$pad(6) - 0.02}] [expr {$bottom_pad(6) - 0.3}] -29.5 [expr {$bottom_pad(6) + 0.3}]
rect metal5 -31.0 [expr {$bottom_pad(6) - 0.3}] -29.5 -107.0

# SUPPLIES
rect metal2 $pad(0) $top_pad(0) [expr {$pad(0) + 0.36}] [expr {$YP + 2.6}]
rect metal2 $pad(0) [expr {$YP + 2.1}] -9.4 [expr {$YP + 2.6}]
stack 1 2 -9.8 [expr {$YP + 2.1}] -9.4 [expr {$YP + 2.6}]
rect metal2 68.0 -35.0 68.6 100.5
rect metal2 7.6 -35.0 68.6 -34.5
stack 1 2 7.6 -35.0 8.0 -34.5
stack 1 2 68.0 100.0 68.6 100.5
stack 1 2 68.0 66.0 68.6 66.5

# PORTS
label_port p metal6 -61.0 120.0 -58.0 123.0
label_port n metal6 58.0 120.0 61.0 123.0
label_port vctrl metal3 65.0 69.5 66.0 70.5
foreach {bit top} $BIAS {
    set g $gate_line($bit)
    label_port b$bit metal4 [expr {$g - 0.2}] -32.65 [expr {$g + 0.2}] -31.65
}
label_port vcc metal2 -30.0 [expr {$YP + 2.1}] -28.0 [expr {$YP + 2.6}]
label_port gnd metal1 -9.0 [expr {$YN - 0.5}] -8.0 [expr {$YN + 0.0}]

# OUTPUT
select top cell
port renumber
file mkdir build/layout
gds write build/layout/bank.gds
quit -noprompt
