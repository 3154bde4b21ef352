drc off
units internal
snap internal
load gralux_core -silent
box 0 0 0 0

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {cell name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y {width 0.28}} {
    set half [expr {$width / 2.0}]
    rect via2 [expr {$x - $half}] [expr {$y - 0.14}] [expr {$x + $half}] [expr {$y + 0.14}]
    rect m2 [expr {$x - $half}] [expr {$y - 0.19}] [expr {$x + $half}] [expr {$y + 0.19}]
    rect m3 [expr {$x - $half - 0.05}] [expr {$y - 0.165}] [expr {$x + $half + 0.05}] [expr {$y + 0.165}]
}

# m3 riser landing on m2 tracks, and on m1 buses through a stacked via
proc riser {x tracks {buses {}} {width 0.28}} {
    set all [concat $tracks $buses]
    foreach y $all {
        via2 $x $y $width
    }
    foreach y $buses {
        via1 $x $y
    }
    set half [expr {$width / 2.0 + 0.05}]
    set bottom [expr {[tcl::mathfunc::min {*}$all] - 0.165}]
    set top [expr {[tcl::mathfunc::max {*}$all] + 0.165}]
    rect m3 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
}

proc ring {well x1 y1 x2 y2} {
    if {$well eq "n"} {
        rect nwell [expr {$x1 - 0.265}] [expr {$y1 - 0.265}] [expr {$x2 + 0.265}] [expr {$y2 + 0.265}]
        set tap nsd
        set contact nsc
    } else {
        set tap psd
        set contact psc
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $tap [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
        if {$b == $d} {
            set inset [list [expr {$a + 0.4}] [expr {$b - 0.085}] [expr {$c - 0.4}] [expr {$d + 0.085}]]
        } else {
            set inset [list [expr {$a - 0.085}] [expr {$b + 0.4}] [expr {$c + 0.085}] [expr {$d - 0.4}]]
        }
        rect $contact {*}$inset
        rect mcon {*}$inset
    }
}

proc label_port {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# device cells
set pfet [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 4 l 0.35 nf 2 guard 0 full_metal 1]
set nfet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 4 l 0.15 nf 1 guard 0 full_metal 1]
set switch [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 5 l 0.15 nf 12 guard 0 full_metal 1]
set sink [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 4 l 1 nf 1 guard 0 full_metal 1]
set feedback [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 23 nx 4 guard 1 full_metal 1 viagl 100 viagr 100]
set degeneration [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 3.2 nx 4 guard 0 full_metal 1]
load gralux_core
box 0 0 0 0

# floorplan: switches, pfet row, sink band, nfet row from the top, feedback resistors on the right
set pitch 2.2
set x0 4.7
set x13 [expr {$x0 + 13 * $pitch}]
set xcentre [expr {$x0 + 6.5 * $pitch}]
set xleft [expr {$x0 - 2.5}]
set xright [expr {$x13 + 2.5}]
set ysink 14.0
set ynfet [expr {$ysink - 8.05}]
set ypfet [expr {$ysink + 9.45}]
set yswitch [expr {$ypfet + 7.3}]
set xfeedback [expr {$xright + 6.105}]
set yfeedback [expr {$ynfet + 15.45}]
set xdegeneration [expr {$x0 + 2.5}]
set order {d a b b a a b b a a b b a d}
set sinkorder {d a b b a d}

# guard rings, the switches and the pfet row in one well
ring n $xleft [expr {$yswitch - 3.5}] $xright [expr {$yswitch + 3.5}]
ring n $xleft [expr {$ypfet - 3.8}] $xright [expr {$yswitch - 3.5}]
ring p $xleft [expr {$ysink - 4.3}] $xright [expr {$ysink + 4.3}]
ring p $xleft [expr {$ynfet - 3.75}] $xright [expr {$ysink - 4.3}]

# power switches, sources on the even strips
set xswm [expr {$xcentre - 3.75}]
set xswr [expr {$xcentre + 3.75}]
place $switch xswm $xswm $yswitch
place $switch xswr $xswr $yswitch
rect m2 $xleft [expr {$yswitch + 1.0}] $xright [expr {$yswitch + 2.2}]
rect m2 [expr {$xswm - 3.0}] [expr {$yswitch - 0.6}] [expr {$x13 - 0.1}] [expr {$yswitch + 0.6}]
rect m2 [expr {$xswm - 3.0}] [expr {$yswitch - 2.2}] [expr {$x13 - 1.3}] [expr {$yswitch - 1.0}]
via1 $xleft [expr {$yswitch + 1.6}]
via1 $xright [expr {$yswitch + 1.6}]
foreach {x drain} [list $xswm 0.0 $xswr -1.6] {
    for {set k 0} {$k <= 12} {incr k} {
        set xstrip [expr {$x - 2.88 + 0.48 * $k}]
        if {$k % 2 == 0} {
            via1 $xstrip [expr {$yswitch + 1.6}]
        } else {
            via1 $xstrip [expr {$yswitch + $drain}]
        }
    }
}

# switch gates, alternate fingers contacted above and below
rect m1 [expr {$xswm - 2.305}] [expr {$yswitch + 2.705}] [expr {$xswr + 2.785}] [expr {$yswitch + 2.935}]
rect m1 [expr {$xswm - 2.785}] [expr {$yswitch - 2.935}] [expr {$xswr + 2.305}] [expr {$yswitch - 2.705}]
rect m1 [expr {$xcentre - 0.2}] [expr {$yswitch - 2.935}] [expr {$xcentre + 0.2}] [expr {$yswitch + 2.935}]

# inverter rows, main and replica fingers in common centroid
# The main gate buses face the sink band and the replica ones face outwards, to keep pd short.
set i 0
foreach unit $order {
    set x [expr {$x0 + $i * $pitch}]
    place $pfet xp$i $x $ypfet
    place $nfet xn$i $x $ynfet
    if {$unit eq "d"} {
        if {$i == 0} {set edge $xleft} else {set edge $xright}
        rect m1 [expr {min($edge, $x - 0.755)}] [expr {$ypfet - 2.435}] [expr {max($edge, $x + 0.755)}] [expr {$ypfet + 2.435}]
        rect m1 [expr {min($edge, $x - 0.335)}] [expr {$ynfet - 2.39}] [expr {max($edge, $x + 0.335)}] [expr {$ynfet + 2.39}]
        incr i
        continue
    }

    # every gate pad is widened, because a lone one is under the m1 minimum area
    rect m1 [expr {$x - 0.475}] [expr {$ypfet + 2.205}] [expr {$x + 0.475}] [expr {$ypfet + 2.435}]
    rect m1 [expr {$x - 0.475}] [expr {$ypfet - 2.435}] [expr {$x + 0.475}] [expr {$ypfet - 2.205}]
    rect m1 [expr {$x - 0.145}] [expr {$ynfet + 2.16}] [expr {$x + 0.145}] [expr {$ynfet + 2.5}]
    rect m1 [expr {$x - 0.145}] [expr {$ynfet - 2.5}] [expr {$x + 0.145}] [expr {$ynfet - 2.16}]
    via1 [expr {$x + 0.22}] [expr {$ynfet + 1.3}]
    if {$unit eq "a"} {
        rect m1 [expr {$x - 0.475}] [expr {$ypfet - 2.9}] [expr {$x + 0.475}] [expr {$ypfet - 2.205}]
        rect m1 [expr {$x - 0.145}] [expr {$ynfet + 2.16}] [expr {$x + 0.145}] [expr {$ynfet + 2.85}]
        via1 [expr {$x - 0.64}] [expr {$ypfet - 1.5}]
        via1 [expr {$x + 0.64}] [expr {$ypfet - 1.5}]
        via1 $x [expr {$ypfet + 1.5}]
        via1 [expr {$x - 0.22}] [expr {$ynfet - 1.3}]
    } else {
        rect m1 [expr {$x - 0.475}] [expr {$ypfet + 2.205}] [expr {$x + 0.475}] [expr {$ypfet + 2.9}]
        rect m1 [expr {$x - 0.145}] [expr {$ynfet - 2.85}] [expr {$x + 0.145}] [expr {$ynfet - 2.16}]
        via1 [expr {$x - 0.64}] [expr {$ypfet - 0.5}]
        via1 [expr {$x + 0.64}] [expr {$ypfet - 0.5}]
        via1 $x [expr {$ypfet + 0.5}]
        via1 [expr {$x - 0.22}] $ynfet
    }
    incr i
}
set x1 [expr {$x0 + $pitch}]
set x11 [expr {$x0 + 11 * $pitch}]
set x12 [expr {$x0 + 12 * $pitch}]

# gate buses
rect m1 [expr {$x1 - 0.475}] [expr {$ypfet - 3.2}] [expr {$x13 + 0.78}] [expr {$ypfet - 2.8}]
rect m1 [expr {$x0 - 1.78}] [expr {$ypfet + 2.8}] [expr {$x11 + 0.475}] [expr {$ypfet + 3.2}]
rect m1 [expr {$x1 - 0.145}] [expr {$ynfet + 2.75}] [expr {$x13 + 0.78}] [expr {$ynfet + 3.15}]
rect m1 [expr {$x0 - 1.78}] [expr {$ynfet - 3.15}] [expr {$x11 + 0.145}] [expr {$ynfet - 2.75}]

# drain and source tracks: pfet tia, ref, vsr, vsm and nfet vss, ref, tia from the top
rect m2 [expr {$x0 - 1.0}] [expr {$ypfet + 1.2}] [expr {$x12 + 1.0}] [expr {$ypfet + 1.8}]
rect m2 [expr {$x0 - 1.0}] [expr {$ypfet + 0.2}] [expr {$x12 + 1.0}] [expr {$ypfet + 0.8}]
rect m2 [expr {$x1 - 1.0}] [expr {$ypfet - 0.8}] [expr {$x12 + 1.0}] [expr {$ypfet - 0.2}]
rect m2 [expr {$x1 - 1.0}] [expr {$ypfet - 1.8}] [expr {$x13 - 0.2}] [expr {$ypfet - 1.2}]
rect m2 $xleft [expr {$ynfet + 0.9}] $xright [expr {$ynfet + 1.7}]
rect m2 [expr {$x0 - 1.0}] [expr {$ynfet - 0.4}] [expr {$x12 + 1.0}] [expr {$ynfet + 0.4}]
rect m2 [expr {$x0 - 1.0}] [expr {$ynfet - 1.7}] [expr {$x12 + 1.0}] [expr {$ynfet - 0.9}]
via1 $xleft [expr {$ynfet + 1.3}]
via1 $xright [expr {$ynfet + 1.3}]

# sinks, main and replica in common centroid, all drains on the left
set j 0
foreach unit $sinkorder {
    set x [expr {$x13 - 1.0 - (5 - $j) * 2.4}]
    place $sink xs$j $x $ysink
    if {$unit eq "d"} {
        rect m1 [expr {$x - 0.76}] [expr {$ysink - 4.3}] [expr {$x + 0.76}] [expr {$ysink + 2.39}]
    } elseif {$unit eq "a"} {
        rect m1 [expr {$x - 0.48}] [expr {$ysink + 2.16}] [expr {$x + 0.48}] [expr {$ysink + 2.85}]
        via1 [expr {$x - 0.645}] [expr {$ysink + 1.5}]
        via1 [expr {$x + 0.645}] [expr {$ysink + 0.5}]
    } else {
        rect m1 [expr {$x - 0.48}] [expr {$ysink - 2.85}] [expr {$x + 0.48}] [expr {$ysink - 2.16}]
        via1 [expr {$x - 0.645}] [expr {$ysink - 1.5}]
        via1 [expr {$x + 0.645}] [expr {$ysink - 0.5}]
    }
    incr j
}
set xs1 [expr {$x13 - 1.0 - 4 * 2.4}]
set xs2 [expr {$x13 - 1.0 - 3 * 2.4}]
set xs3 [expr {$x13 - 1.0 - 2 * 2.4}]
set xs4 [expr {$x13 - 1.0 - 1 * 2.4}]
rect m1 [expr {$xs1 - 0.48}] [expr {$ysink + 2.75}] [expr {$xs4 + 0.48}] [expr {$ysink + 3.15}]
rect m1 [expr {$xs2 - 0.48}] [expr {$ysink - 3.15}] [expr {$xs3 + 0.48}] [expr {$ysink - 2.75}]

# sink band tracks: pd, ssm, ssr, rin from the top
rect m2 [expr {$xs1 - 0.845}] [expr {$ysink + 1.2}] [expr {$x13 + 0.74}] [expr {$ysink + 1.8}]
rect m2 [expr {$xdegeneration - 1.085}] [expr {$ysink + 0.2}] [expr {$xs4 + 0.845}] [expr {$ysink + 0.8}]
rect m2 [expr {$xdegeneration + 0.805}] [expr {$ysink - 0.8}] [expr {$xs3 + 0.845}] [expr {$ysink - 0.2}]
rect m2 [expr {$x0 - 1.74}] [expr {$ysink - 1.8}] [expr {$xfeedback + 1.085}] [expr {$ysink - 1.2}]

# degeneration resistors, dummies outside, upper ends to vss
place $degeneration xrd $xdegeneration $ysink
rect m1 [expr {$xdegeneration - 3.49}] [expr {$ysink + 1.545}] [expr {$xdegeneration + 3.49}] [expr {$ysink + 4.3}]
rect m1 [expr {$xdegeneration - 3.49}] [expr {$ysink - 3.65}] [expr {$xdegeneration - 2.18}] [expr {$ysink + 1.545}]
rect m1 [expr {$xdegeneration + 2.18}] [expr {$ysink - 3.65}] [expr {$xdegeneration + 3.49}] [expr {$ysink + 1.545}]
riser [expr {$xdegeneration - 0.945}] [expr {$ysink + 0.5}] [expr {$ysink - 2.6}]
riser [expr {$xdegeneration + 0.945}] [expr {$ysink - 0.5}] [expr {$ysink - 2.6}]

# feedback resistors, dummies outside and tied to their ring, lower ends to pd and rin
place $feedback xrf $xfeedback $yfeedback
rect m1 [expr {$xfeedback - 3.49}] [expr {$yfeedback - 13.55}] [expr {$xfeedback - 2.18}] [expr {$yfeedback + 13.55}]
rect m1 [expr {$xfeedback + 2.18}] [expr {$yfeedback - 13.55}] [expr {$xfeedback + 3.49}] [expr {$yfeedback + 13.55}]
rect m1 [expr {$xfeedback - 4.105}] [expr {$yfeedback - 1.0}] [expr {$xfeedback - 3.49}] [expr {$yfeedback + 1.0}]
rect m1 [expr {$xfeedback + 3.49}] [expr {$yfeedback - 1.0}] [expr {$xfeedback + 4.105}] [expr {$yfeedback + 1.0}]
rect m1 [expr {$xright - 0.115}] [expr {$ysink - 3.0}] [expr {$xfeedback - 4.105}] [expr {$ysink - 2.4}]
rect m2 [expr {$x13 + 0.6}] [expr {$ynfet + 2.65}] [expr {$xfeedback - 0.815}] [expr {$ynfet + 3.25}]
via1 [expr {$xfeedback - 0.945}] [expr {$ynfet + 2.95}]
riser [expr {$xfeedback + 0.945}] [expr {$ysink - 1.5}] [expr {$ynfet + 2.95}]
rect m1 [expr {$xfeedback - 1.6}] [expr {$yfeedback + 11.445}] [expr {$xfeedback - 0.29}] [expr {$yfeedback + 13.55}]
rect m1 [expr {$xfeedback + 0.29}] [expr {$yfeedback + 11.445}] [expr {$xfeedback + 1.6}] [expr {$yfeedback + 13.55}]

# risers: one for each net, replica input and outputs on the left, pd and the switch outputs on the right
riser [expr {$x0 - 1.6}] [expr {$ysink - 1.5}] [list [expr {$ypfet + 3.0}] [expr {$ynfet - 2.95}]]
riser [expr {$x0 - 0.6}] [list [expr {$ypfet + 1.5}] [expr {$ynfet - 1.3}]] {} 0.68
riser [expr {$x0 + 0.6}] [list [expr {$ypfet + 0.5}] $ynfet] {} 0.68
riser [expr {$x13 + 0.6}] [expr {$ysink + 1.5}] [list [expr {$ypfet - 3.0}] [expr {$ynfet + 2.95}]]
riser [expr {$x13 - 0.6}] [list $yswitch [expr {$ypfet - 1.5}]] {} 0.68
riser [expr {$x13 - 1.8}] [list [expr {$yswitch - 1.6}] [expr {$ypfet - 0.5}]] {} 0.68

# ports
label_port vdd m2 $xleft [expr {$yswitch + 1.0}] $xright [expr {$yswitch + 2.2}]
label_port vss m2 $xleft [expr {$ynfet + 0.9}] $xright [expr {$ynfet + 1.7}]
label_port pd m2 [expr {$xs1 - 0.845}] [expr {$ysink + 1.2}] [expr {$x13 + 0.74}] [expr {$ysink + 1.8}]
label_port tia m2 [expr {$x0 - 1.0}] [expr {$ynfet - 1.7}] [expr {$x12 + 1.0}] [expr {$ynfet - 0.9}]
label_port fb m1 [expr {$xfeedback - 1.6}] [expr {$yfeedback + 11.445}] [expr {$xfeedback - 0.29}] [expr {$yfeedback + 13.55}]
label_port ref m2 [expr {$x0 - 1.0}] [expr {$ynfet - 0.4}] [expr {$x12 + 1.0}] [expr {$ynfet + 0.4}]
label_port fb_ref m1 [expr {$xfeedback + 0.29}] [expr {$yfeedback + 11.445}] [expr {$xfeedback + 1.6}] [expr {$yfeedback + 13.55}]
label_port enb m1 [expr {$xswm - 2.305}] [expr {$yswitch + 2.705}] [expr {$xswr + 2.785}] [expr {$yswitch + 2.935}]
label_port vsink m1 [expr {$xs1 - 0.48}] [expr {$ysink + 2.75}] [expr {$xs4 + 0.48}] [expr {$ysink + 3.15}]
label_port vrep m1 [expr {$xs2 - 0.48}] [expr {$ysink - 3.15}] [expr {$xs3 + 0.48}] [expr {$ysink - 2.75}]

file mkdir build/gds
gds write build/gds/gralux_core.gds
quit -noprompt
