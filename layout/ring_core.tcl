# Four-stage ring core layout

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out

# Start from no cells on disk, because load reads a stale file back
foreach stale [glob -nocomplain *.mag ring_core.gds] { file delete $stale }
drc off
snap internal

# Paint a box on one layer, in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint a box centred on a point
proc patch {layer x y hw hh} {
    rect $layer [expr {$x-$hw}] [expr {$y-$hh}] [expr {$x+$hw}] [expr {$y+$hh}]
}

# Drop contacts between metal levels
proc via1 {x y} {
    patch metal1 $x $y 0.13 0.16
    patch metal2 $x $y 0.16 0.13
    patch via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    patch metal2 $x $y 0.14 0.185
    patch metal3 $x $y 0.165 0.165
    patch via2 $x $y 0.14 0.14
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# Draw a vertical or horizontal wire of one width
proc vwire {layer x y1 y2 {hw 0.165}} {
    rect $layer [expr {$x-$hw}] [expr {min($y1,$y2)}] [expr {$x+$hw}] [expr {max($y1,$y2)}]
}

proc hwire {layer y x1 x2 {hh 0.13}} {
    rect $layer [expr {min($x1,$x2)}] [expr {$y-$hh}] [expr {max($x1,$x2)}] [expr {$y+$hh}]
}

# Place a kit transistor by its diffusion corner
# Finger width is w/nf. An nfet's gate contacts face up; a flipped pfet's face down, and for it
# y is the top of the diffusion.
proc mos {type name w l nf xd y {flip 0}} {
    set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set p w [expr {double($w)/$nf}]
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p botc 0
    set wf [expr {double($w)/$nf}]
    if {$type eq "nfet"} {
        set x0 $xd
        set y0 [expr {$y - (($l < 0.2 && $nf > 1) ? 0.44 : 0.13)}]
    } elseif {$flip} {
        set x0 [expr {$xd - 0.18}]
        set y0 [expr {$y - $wf - 0.5}]
    } else {
        set x0 [expr {$xd - 0.18}]
        set y0 [expr {$y - 0.31}]
    }
    box ${x0}um ${y0}um ${x0}um ${y0}um
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$p
    if {$flip} {
        select cell $name
        upsidedown
        select clear
    }
}

# Strip and gate centres of a device
proc pitch {l nf} { expr {($l < 0.2 && $nf > 1) ? 0.48 : $l + 0.29} }
proc strip {xd l nf k} { expr {$xd + 0.145 + $k*[pitch $l $nf]} }
proc gate {xd l nf k} { expr {$xd + 0.145 + ($k+0.5)*[pitch $l $nf]} }

# Extend a strip's metal to a rail
proc tie {x y1 y2} { vwire metal1 $x $y1 $y2 0.115 }

# Join gate contacts of a device with one metal1 bar
proc gatebar {xd l nf y} {
    rect metal1 [expr {[gate $xd $l $nf 0]-0.145}] [expr {$y-0.115}] \
        [expr {[gate $xd $l $nf [expr {$nf-1}]]+0.145}] [expr {$y+0.115}]
}

# Tap rows under the supply rails
proc tap {implant contact x1 x2 y} {
    rect metal1 $x1 [expr {$y-0.24}] $x2 [expr {$y+0.24}]
    rect locali [expr {$x1+0.37}] [expr {$y-0.085}] [expr {$x2-0.37}] [expr {$y+0.085}]
    rect $implant [expr {$x1+0.3}] [expr {$y-0.17}] [expr {$x2-0.3}] [expr {$y+0.17}]
    rect $contact [expr {$x1+0.45}] [expr {$y-0.085}] [expr {$x2-0.45}] [expr {$y+0.085}]
    rect mcon [expr {$x1+0.45}] [expr {$y-0.085}] [expr {$x2-0.45}] [expr {$y+0.085}]
}

proc ptap {x1 x2 y} { tap psd psc $x1 $x2 $y }

proc ntap {x1 x2 y} { tap nsd nsc $x1 $x2 $y }

# Floorplan of one stage, in um
set sw 12.0
set yvss 0.24
set yb2 1.2
set yvbn 4.95
set yb1 5.6
set ypad1 11.95
set ychan 12.55
set yvbp 23.95
set ytp 29.3
set yvdd 30.14

# Stage columns on metal3
set csel 0.45
set cauxp 1.735
set coutp 2.94
set cinp 4.0
set cauxtop 4.75
set cmaintop 5.75
set cseln 6.75
set cinn 8.0
set coutn 9.06
set cauxn 10.265

# Splice stage
puts "layout: drawing the splice stage"
load splice_stage
ptap 0 $sw $yvss
ntap 0 $sw $yvdd
rect nwell 0 [expr {$yvbp+0.6}] $sw [expr {$yvdd+0.46}]

# Pairs, mirrored about the centre: splice, main | main, splice
foreach {name xd col} [list m5 1.0 $cauxp m1 3.4 $cinp m2 7.13 $cinn m6 9.53 $cauxn] {
    mos nfet $name 12 0.3 2 $xd $yb1
    gatebar $xd 0.3 2 [expr {$yb1 + 6 + 0.275}]
    rect metal1 [expr {$col-0.13}] [expr {$yb1+6+0.16}] [expr {$col+0.13}] [expr {$ypad1+0.16}]
    stack $col $ypad1
}
foreach xd {1.0 9.53} { foreach k {0 2} { via1 [strip $xd 0.3 2 $k] 6.3 } }
hwire metal2 6.3 1.0 11.0
via2 $cauxtop 6.3
foreach xd {3.4 7.13} { foreach k {0 2} { via1 [strip $xd 0.3 2 $k] 8.0 } }
hwire metal2 8.0 3.5 8.5
via2 $cmaintop 8.0
foreach {a b c} [list 1.0 3.4 $coutp 9.53 7.13 $coutn] {
    via1 [strip $a 0.3 2 1] 10.6
    via1 [strip $b 0.3 2 1] 10.6
    hwire metal2 10.6 [strip $a 0.3 2 1] [strip $b 0.3 2 1]
    via2 $c 10.6
}

# Tails, steering switches and the select inverter
mos nfet m13 0.5 0.15 1 0.1 $yb2
mos nfet m8 6 0.3 2 1.3 $yb2
mos nfet m7 4 0.15 2 3.1 $yb2
mos nfet m3 4 0.15 2 7.65 $yb2
mos nfet m4 6 0.3 2 9.23 $yb2
foreach xd {1.3 9.23} {
    tie [strip $xd 0.3 2 0] 0.4 $yb2
    tie [strip $xd 0.3 2 2] 0.4 $yb2
    gatebar $xd 0.3 2 [expr {$yb2 + 3 + 0.275}]
    rect metal1 [expr {[strip $xd 0.3 2 1]-0.13}] [expr {$yb2+3.16}] [expr {[strip $xd 0.3 2 1]+0.13}] [expr {$yvbn+0.16}]
    via1 [strip $xd 0.3 2 1] $yvbn
}
hwire metal2 $yvbn 0 $sw 0.15
tie [strip 0.1 0.15 1 0] 0.4 $yb2

# Tail nodes and top nodes
foreach {t s} {1.3 3.1 9.23 7.65} {
    via1 [strip $t 0.3 2 1] 2.0
    via1 [strip $s 0.15 2 0] 2.0
    via1 [strip $s 0.15 2 2] 2.0
    hwire metal2 2.0 [strip $t 0.3 2 1] [strip $s 0.15 2 [expr {$t < $s ? 2 : 0}]]
}
via1 [strip 3.1 0.15 2 1] 2.7
hwire metal2 2.7 [strip 3.1 0.15 2 1] $cauxtop
via2 $cauxtop 2.7
via1 [strip 7.65 0.15 2 1] 2.7
hwire metal2 2.7 $cmaintop [strip 7.65 0.15 2 1]
via2 $cmaintop 2.7

# Switch gates, contacted at both ends
# The contacts sit just outside the pads to keep clear of the strips
set ytop2 [expr {$yb2 + 2 + 0.335}]
set ybot2 [expr {$yb2 - 0.335}]
foreach {xd c} [list 3.1 $csel 7.65 $cseln] {
    stack [gate $xd 0.15 2 0] $ybot2
    stack [gate $xd 0.15 2 1] $ytop2
    hwire metal3 $ybot2 $c [gate $xd 0.15 2 0] 0.165
    rect metal3 [expr {$c-0.165}] [expr {$ybot2-0.165}] [expr {$c+0.5}] [expr {$ybot2+0.5}]
    hwire metal3 $ytop2 $c [gate $xd 0.15 2 1] 0.165
}

# Select inverter, nfet side
set ypad13 [expr {$yb2 + 0.5 + 0.275}]
stack [gate 0.1 0.15 1 0] [expr {$ypad13 + 0.05}]
via1 [strip 0.1 0.15 1 1] 1.35
hwire metal2 1.35 [strip 0.1 0.15 1 1] $cseln 0.15
via2 $cseln 1.35

# Loads, mirrored, with the small pfets in the middle
mos pfet m10 8 0.3 2 1.0 $ytp 1
mos pfet m9 1 0.3 1 3.2 $ytp 1
mos pfet m16 0.5 0.15 1 [expr {$cauxtop - 0.145}] $ytp 1
mos pfet m15 0.5 0.15 1 [expr {$cmaintop - 0.145}] $ytp 1
mos pfet m14 1 0.15 1 [expr {$cseln - 0.145}] $ytp 1
mos pfet m11 1 0.3 1 7.92 $ytp 1
mos pfet m12 8 0.3 2 9.53 $ytp 1
foreach xd {1.0 9.53} {
    tie [strip $xd 0.3 2 0] $ytp [expr {$yvdd-0.2}]
    tie [strip $xd 0.3 2 2] $ytp [expr {$yvdd-0.2}]
    set ypad [expr {$ytp - 4 - 0.32}]
    gatebar $xd 0.3 2 $ypad
    rect metal1 [expr {[strip $xd 0.3 2 1]-0.13}] [expr {$yvbp-0.16}] [expr {[strip $xd 0.3 2 1]+0.13}] [expr {$ypad+0.115}]
    via1 [strip $xd 0.3 2 1] $yvbp
}
hwire metal2 $yvbp 0 $sw 0.15

# Diode loads: gate to the inner strip
set ypad9 [expr {$ytp - 1 - 0.32}]
foreach {xd k o} {3.2 0 1 7.92 1 0} {
    set xs [strip $xd 0.3 1 $k]
    set xg [gate $xd 0.3 1 0]
    rect metal1 [expr {min($xs,$xg)-0.145}] [expr {$ypad9-0.115}] [expr {max($xs,$xg)+0.145}] [expr {$ypad9+0.115}]
    tie $xs [expr {$ypad9-0.115}] [expr {$ytp-1}]
    tie [strip $xd 0.3 1 $o] $ytp [expr {$yvdd-0.2}]
}
set ybar [expr {$ytp - 0.5}]
foreach {a b c} [list 1.0 3.2 $coutp 9.53 7.92 $coutn] {
    set xa [strip $a 0.3 2 1]
    set xb [strip $b 0.3 1 [expr {$b < 5 ? 0 : 1}]]
    via1 $xa $ybar
    via1 $xb $ybar
    hwire metal2 $ybar $xa $xb
    via2 $c $ybar
}

# Lift devices and the inverter's pfet: drain on the column, source to vdd
set ysmall [expr {$ytp - 0.25}]
set ysel [expr {$ytp - 1.85}]
set yseln [expr {$ytp - 2.35}]
foreach {c w sel} [list $cauxtop 0.5 $ysel $cmaintop 0.5 $yseln $cseln 1 $ysel] {
    stack $c [expr {$ytp - 0.25}]
    tie [expr {$c + 0.44}] $ytp [expr {$yvdd-0.2}]
    set xg [expr {$c + 0.22}]
    set yp [expr {$ytp - $w - 0.32}]
    rect metal1 [expr {$xg-0.13}] [expr {$sel-0.16}] [expr {$xg+0.13}] [expr {$yp+0.115}]
    via1 $xg $sel
}
hwire metal2 $ysel $csel [expr {$cseln + 0.22 + 0.16}] 0.15
via2 $csel $ysel
hwire metal2 $yseln [expr {$cmaintop + 0.22 - 0.16}] $cseln 0.15
via2 $cseln $yseln

# Stage columns
vwire metal3 $csel $ybot2 $ysel
vwire metal3 $cauxtop 2.7 $ysmall
vwire metal3 $cmaintop 2.7 $ysmall
vwire metal3 $cseln $ybot2 $ysmall
vwire metal3 $coutp 10.6 $ybar
vwire metal3 $coutn 10.6 $ybar
save splice_stage

# Dummy delay-cell input, drawn over the stage's vdd rail
puts "layout: drawing the dummy input"
load dummy_input
set yd 1.0
mos pfet e 0.5 0.15 1 10.6 $yd
tie [strip 10.6 0.15 1 0] 0.2 $yd
rect nwell 9.9 -0.5 11.9 2.2
mos nfet a 12 0.3 2 3.4 2.8
mos nfet b 12 0.3 2 7.13 2.8
mos nfet c 4 0.15 2 5.375 4.0
mos nfet d 6 0.3 2 1.0 2.8
ptap 0 $sw 10.24
foreach {xd col} [list 3.4 $cinp 7.13 $cinn] {
    tie [strip $xd 0.3 2 1] 0.2 2.8
    gatebar $xd 0.3 2 9.075
    rect metal1 [expr {$col-0.13}] 8.96 [expr {$col+0.13}] 9.31
    stack $col 9.15
}

# Common source of the pair
foreach xd {3.4 7.13} { foreach k {0 2} { via1 [strip $xd 0.3 2 $k] 5.0 } }
via1 [strip 5.375 0.15 2 1] 5.0
via1 [strip 10.6 0.15 1 1] 1.25
hwire metal2 1.25 [strip 10.6 0.15 1 1] 11.6
vwire metal2 11.6 1.25 5.0 0.13
hwire metal2 5.0 3.5 11.6

# Tail node
via1 [strip 1.0 0.3 2 1] 4.5
via1 [strip 5.375 0.15 2 0] 4.5
via1 [strip 5.375 0.15 2 2] 4.5
hwire metal2 4.5 [strip 1.0 0.3 2 1] [strip 5.375 0.15 2 2]

# Tail to vss and vbn
via1 [strip 1.0 0.3 2 0] 3.3
via1 [strip 1.0 0.3 2 2] 3.3
hwire metal2 3.3 $csel [strip 1.0 0.3 2 2]
via2 $csel 3.3
stack $csel 10.24
vwire metal3 $csel 3.3 10.24
gatebar 1.0 0.3 2 6.075
rect metal1 [expr {1.735-0.13}] 5.96 [expr {1.735+0.13}] 7.36
via1 1.735 7.2

# Off gates to vss
set xc0 [gate 5.375 0.15 2 0]
set xc1 [gate 5.375 0.15 2 1]
stack $xc0 3.665
stack $xc1 6.335
vwire metal3 $xc0 3.665 10.24
hwire metal3 6.335 $xc0 $xc1 0.165
stack $xc0 10.24
set xe [gate 10.6 0.15 1 0]
stack $xe 1.87
vwire metal3 $xe 1.87 10.24
stack $xe 10.24
save dummy_input

# Top cell
puts "layout: placing four stages and routing the channel"
load ring_core
set nstage 4
set xright [expr {$nstage * $sw + 0.6}]
set ydummy [expr {$yvdd - 0.24}]

# Place the stages in ring order, with a dummy input over stages 2 to 4
for {set k 0} {$k < $nstage} {incr k} {
    getcell splice_stage child 0 0 parent [expr {$k * $sw}]um 0um
    if {$k > 0} {
        getcell dummy_input child 0 0 parent [expr {$k * $sw}]um ${ydummy}um
    }
}

# Channel tracks: each output crosses the whole block on its own track
set tracks {sel14 subn subp out1p out2p out3p out4p out1n out2n out3n out4n}
# The three stage-one tracks sit close; the outputs sit wide apart to cut their coupling
proc track {name} {
    global tracks ychan
    set i [lsearch $tracks $name]
    expr {$i < 3 ? $ychan + 0.6 * $i : $ychan + 2.2 + 1.2 * ($i - 3)}
}
foreach name {out1p out2p out3p out4p out1n out2n out3n out4n} {
    hwire metal2 [track $name] 0.3 $xright 0.15
    box ${xright}um [track $name]um ${xright}um [track $name]um
    label $name c metal2
}
foreach name {sel14 subn subp} col [list $csel $cauxp $cauxn] {
    hwire metal2 [track $name] -2.2 [expr {$col + 0.2}] 0.15
    box -2.1um [track $name]um -2.1um [track $name]um
    label $name c metal2
}

# Connect each stage to its tracks
for {set k 0} {$k < $nstage} {incr k} {
    set x [expr {$k * $sw}]
    set n [expr {$k + 1}]
    set prev [expr {$k == 0 ? $nstage : $k}]
    via2 [expr {$x + $coutp}] [track out${n}p]
    via2 [expr {$x + $coutn}] [track out${n}n]
    if {$k == 0} {
        # First stage: inputs crossed from the last stage, splice inputs and select from outside
        set inp out${prev}n
        set inn out${prev}p
        foreach {col name} [list $cinp $inp $cinn $inn $cauxp subn $cauxn subp] {
            vwire metal3 [expr {$x + $col}] $ypad1 [track $name]
            via2 [expr {$x + $col}] [track $name]
        }
        via2 [expr {$x + $csel}] [track sel14]
    } else {
        # Later stages: inputs reach on to the dummy input, splice pair held high, select held low
        set top [expr {$ydummy + 9.15}]
        foreach {col name} [list $cinp out${prev}p $cinn out${prev}n] {
            vwire metal3 [expr {$x + $col}] $ypad1 $top
            via2 [expr {$x + $col}] [track $name]
        }
        foreach col [list $cauxp $cauxn] {
            vwire metal3 [expr {$x + $col}] $ypad1 $yvdd
            stack [expr {$x + $col}] $yvdd
        }
        vwire metal3 [expr {$x + $csel}] $yvss $ybot2
        stack [expr {$x + $csel}] $yvss
    }
}

# Bias and supply ties at the left edge
set yvbn2 [expr {$ydummy + 7.2}]
set yvss2 [expr {$ydummy + 10.24}]
hwire metal2 $yvbn -1.0 0 0.15
hwire metal2 $yvbn2 -1.0 [expr {$nstage * $sw - 10.0}] 0.15
vwire metal3 -0.7 $yvbn $yvbn2
via2 -0.7 $yvbn
via2 -0.7 $yvbn2
hwire metal1 $yvss -1.6 0 0.24
hwire metal1 $yvss2 -1.6 $sw 0.24
vwire metal3 -1.35 $yvss $yvss2
stack -1.35 $yvss
stack -1.35 $yvss2

# Port labels on metal of the top cell
hwire metal1 $yvdd -0.6 0.5 0.24
hwire metal2 $yvbp -1.0 0.5 0.15
foreach {name layer x y} [list vdd metal1 -0.5 $yvdd vss metal1 -1.5 $yvss vbn metal2 -0.9 $yvbn vbp metal2 -0.9 $yvbp] {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

select top cell
expand
writeall force
gds write ring_core
puts "layout: wrote $out/ring_core.gds"
quit -noprompt
