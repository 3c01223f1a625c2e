# DRAWING PROCEDURES
# Every coordinate is in um.
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc mcon {x1 y1 x2 y2} {
    rect mcon $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

# Generated cells are cached by their parameters, and the instance origin goes to (x, y).
proc place {name device params x y} {
    global cells
    set key "$device $params"
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::$device {*}$params]
    }
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cells($key) child 0 0 parent ${x}um ${y}um
    identify $name
}

# Ports are numbered in the order of the .subckt line, and plain labels get no number.
proc pin {name layer x1 y1 x2 y2 {port 1}} {
    global port_index
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    if {$port} {
        port make [incr port_index]
    }
}
set port_index 0

# Start from the empty cell, because load would read the previous trim_dac.mag and draw over it.
cellname rename (UNNAMED) trim_dac
tech unlock *

set unit   {w 2 l 20 nf 1 guard 0 topc 1 botc 0}
set sw_top {w 1 l 0.5 nf 1 guard 0 topc 1 botc 0}
set sw_bot {w 1 l 0.5 nf 1 guard 0 topc 0 botc 1}
set inv_p  {w 1 l 0.5 nf 1 guard 1 topc 1 botc 0}
set mirror {w 1 l 8 nf 1 guard 1 topc 0 botc 1}
set copy   {w 0.7 l 8 nf 1 guard 1 topc 0 botc 1}
set casc   {w 5 l 1 nf 1 guard 1 topc 0 botc 1}
set follow {w 10 l 0.5 nf 4 guard 1 topc 1 botc 0}
set sink   {w 4 l 1 nf 4 guard 1 topc 1 botc 0}
set feed   {w 8 l 8 nf 1 guard 1 topc 1 botc 0}

# The wiring offsets below follow the generated geometry of these sizes. Contact strips sit at
# +-10.145 in a unit, +-0.395 in a switch, +-4.145 in a mirror and +-0.645 in a cascode.
# In the buffer row they sit every 0.79 in MF, every 1.29 in the sink pair and at +-4.145 in MFP.

# SLOT ORDER
# The half column runs from the centre outward. Digits are unit groups, H is the half-step
# unit and D is a bank device of the units' own geometry. MU0 sits above the centre and MUH
# below it, so every other group and the bank are mirrored about the centre. The ND capacitor
# C takes five slots beyond the dummies at each end.
set half {5 D 5 4 D 3 D 5 4 D 5 D 2 D 5 4 D 5 D 3 5 D 4 D 5 D 1 5 D 4 D 5 3 D 5 D 4 5 D 2 D 5 D 4 5 D 3 D 4 5 D 5 D}
set ends {C C C C C X X}
set column [concat $ends [lreverse $half] H D 0 $half [lreverse $ends]]

set pitch 3.0
set track_x {-11.0 -11.8 -12.6 -13.4 -14.2 -15.0 -15.8}   ;# groups 0 to 5, then TH
set nd_x -10.45   ;# ND track, between the drain strips and the first group track
set half_y [expr {$pitch * [lsearch $column H]}]
set top_y [expr {$pitch * ([llength $column] - 1)}]
set last_y [expr {$top_y - 7 * $pitch}]   ;# highest unit that is not a dummy

# UNIT COLUMN
array set count {0 0 1 0 2 0 3 0 4 0 5 0 H 0 D 0 C 0 X 0}
set slot 0
foreach kind $column {
    set y [expr {$slot * $pitch}]
    set index $count($kind)
    incr count($kind)

    set name [switch $kind {D {format MD%d $index} C {format MCD%d $index} H {format MUH} default {format MU%s_%d $kind $index}}]
    place $name sky130_fd_pr__nfet_01v8 $unit 0 $y
    rect li 10.06 [expr {$y - 0.6}] 10.85 [expr {$y + 0.4}]
    switch $kind {
        X {
            # dummy with every terminal on VSS
            rect m1 -10.26 [expr {$y + 0.8}] -9.9 [expr {$y + 1.235}]
            rect m1 9.9 [expr {$y + 0.8}] 10.26 [expr {$y + 1.235}]
        }
        C {
            # gate up to the ND track, both diffusions to VSS
            rect li -10.85 [expr {$y - 0.6}] -10.06 [expr {$y + 0.4}]
            rect m1 -10.63 [expr {$y + 1.005}] -9.9 [expr {$y + 1.235}]
            via1 $nd_x [expr {$y + 1.2}]
        }
        default {
            set x [switch $kind {D {set nd_x} H {lindex $track_x 6} default {lindex $track_x $kind}}]
            rect m1 [expr {$x - 0.18}] [expr {$y - 0.45}] -10.03 [expr {$y - 0.05}]
            via1 $x [expr {$y - 0.25}]
            via1 0 [expr {$y + 1.12}]
        }
    }
    incr slot
}

# substrate taps and VSS rail
# The drain-side tap carries li only, because the drain jumpers cross it in m1. It also
# keeps the switches within the latch-up distance of a tap.
foreach x {10.91 -10.78} {
    rect psd [expr {$x - 0.21}] -1.5 [expr {$x + 0.21}] [expr {$top_y + 2.2}]
    rect psc [expr {$x - 0.085}] -1.38 [expr {$x + 0.085}] [expr {$top_y + 2.08}]
    rect li [expr {$x - 0.115}] -1.46 [expr {$x + 0.115}] [expr {$top_y + 2.16}]
    mcon [expr {$x - 0.085}] [expr {$top_y + 1.7}] [expr {$x + 0.085}] [expr {$top_y + 1.87}]
}
mcon 10.825 -1.3 10.995 [expr {$top_y + 1.3}]
rect m1 -10.925 [expr {$top_y + 1.64}] 11.055 [expr {$top_y + 1.93}]
rect m1 10.765 [expr {$top_y + 1.2}] 11.055 [expr {$top_y + 1.93}]

# NG spine and ND track
rect m2 -0.2 -2.6 0.2 [expr {$last_y + 1.3}]
rect m2 [expr {$nd_x - 0.15}] -3.38 [expr {$nd_x + 0.15}] [expr {$top_y + 1.38}]

# group tracks
for {set k 0} {$k < 6} {incr k} {
    set x [lindex $track_x $k]
    rect m2 [expr {$x - 0.2}] [expr {min(3 * $k + 4.3, 5.5)}] [expr {$x + 0.2}] [expr {$last_y + 0.2}]
}

# SWITCH PAIRS
# MSA has its gate contact below and MSB above, so both gate lines leave to the left in m1.
# T leaves under MSB to its track. Each row sits so that its T line passes between the drain
# jumpers of two slots.
set xa -19.0
set xb -17.4
proc row_y {k} {expr {3.0 * $k + 5.36}}
for {set k 0} {$k < 6} {incr k} {
    set y [row_y $k]
    place MSA$k sky130_fd_pr__nfet_01v8 $sw_bot $xa [expr {$y - 0.155}]
    place MSB$k sky130_fd_pr__nfet_01v8 $sw_top $xb [expr {$y + 0.155}]

    rect m1 [expr {$xa + 0.28}] [expr {$y - 0.2}] [expr {$xb - 0.28}] [expr {$y + 0.2}]
    rect m1 [expr {$xb - 0.51}] [expr {$y - 1.06}] [expr {$xb - 0.28}] [expr {$y - 0.4}]
    set x [lindex $track_x $k]
    rect m1 [expr {$xb - 0.51}] [expr {$y - 1.06}] [expr {$x + 0.18}] [expr {$y - 0.66}]
    via1 $x [expr {$y - 0.86}]

    via1 [expr {$xa - 0.395}] $y
    via1 [expr {$xb + 0.395}] $y

    rect m1 -29.5 [expr {$y - 0.89}] [expr {$xa + 0.23}] [expr {$y - 0.66}]
    rect m1 -29.5 [expr {$y + 0.66}] [expr {$xb + 0.23}] [expr {$y + 0.89}]
}

# HALF-STEP SWITCH
# MSH takes the B place of a seventh row and has no partner. Its left strip goes to the bare
# OUTA pad in the A place and its right strip to the TH track. The OUTB spine passes over the
# row without a via.
set y [row_y 6]
set x [lindex $track_x 6]
place MSH sky130_fd_pr__nfet_01v8 $sw_top $xb [expr {$y + 0.155}]
via1 [expr {$xa - 0.395}] $y
rect m1 [expr {$xa - 0.575}] [expr {$y - 0.2}] [expr {$xb - 0.28}] [expr {$y + 0.2}]
rect m1 [expr {$xb + 0.28}] [expr {$y - 0.2}] [expr {$x + 0.18}] [expr {$y + 0.2}]
via1 $x $y
rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$half_y + 0.2}]

# MSH gate up the left edge of its row to the inverter's output strip
set yi [row_y 7]
rect m1 [expr {$xb - 0.51}] [expr {$y + 0.66}] [expr {$xb + 0.23}] [expr {$y + 0.89}]
rect m1 [expr {$xb - 0.51}] [expr {$y + 0.66}] [expr {$xb - 0.28}] [expr {$yi - 0.4}]

# CMPMODE INVERTER
# MINVN sits above MSH and MINVP, in its own ring, to the left. MINVN's source reaches the
# column's left tap in li, because the unit drain jumpers cross that tap in m1.
set xi [expr {$xb - 3.0}]
place MINVN sky130_fd_pr__nfet_01v8 $sw_top $xb [expr {$yi + 0.155}]
place MINVP sky130_fd_pr__pfet_01v8 $inv_p $xi [expr {$yi + 0.155}]
rect m1 -29.5 [expr {$yi + 0.66}] [expr {$xb + 0.23}] [expr {$yi + 0.91}]
rect m1 [expr {$xi + 0.28}] [expr {$yi - 0.2}] [expr {$xb - 0.28}] [expr {$yi + 0.2}]
rect li [expr {$xb + 0.31}] [expr {$yi - 0.2}] -10.78 [expr {$yi + 0.2}]

# MINVP source and ring to VDD, down the left edge to the VDD rail
rect li [expr {$xi - 0.95}] [expr {$yi - 0.2}] [expr {$xi - 0.31}] [expr {$yi + 0.2}]
via1 [expr {$xi - 0.395}] $yi
rect m2 -29.15 [expr {$yi - 0.2}] [expr {$xi - 0.395}] [expr {$yi + 0.2}]
rect m2 -29.15 -8.98 -28.75 [expr {$yi + 0.2}]
via1 -28.95 -8.8

# PMOS COPIES
# Cascodes sit in one row and mirrors in the row below. The A and B copies are mirrored about
# the switch column, so OUTA and OUTB see the same wiring.
set yc -5.5
set ya -13.4
set ym [expr {$ya + 0.15}]   ;# ring bottom and gate line level with MRA and MRB
set xm 0.645
set xca [expr {$xa - 1.04}]
set xcb [expr {$xb + 1.04}]
set xra -23.5
set xrb -12.9

place MRC sky130_fd_pr__pfet_01v8_lvt $casc $xm $yc
place MRCA sky130_fd_pr__pfet_01v8_lvt $casc $xca $yc
place MRCB sky130_fd_pr__pfet_01v8_lvt $casc $xcb $yc
place MR sky130_fd_pr__pfet_01v8 $mirror $xm $ym
place MRA sky130_fd_pr__pfet_01v8 $copy $xra $ya
place MRB sky130_fd_pr__pfet_01v8 $copy $xrb $ya

# one well for each pair of rings that sit too close for two
rect nwell [expr {$xca - 1.48}] [expr {$yc - 3.42}] [expr {$xcb + 1.48}] [expr {$yc + 3.42}]
rect nwell [expr {$xra - 4.98}] [expr {$ya - 1.27}] [expr {$xrb + 4.98}] [expr {$ya + 1.27}]

# cascode drains
# MRC feeds ND, which runs on to the follower's gate. NG leaves the spine above it.
via1 0 -3.2
rect m2 [expr {$nd_x - 0.15}] -3.38 7.2 -3.02
rect m2 -0.2 -2.6 12.5 -2.2
via1 [expr {$xa - 0.395}] -3.2
via1 [expr {$xb + 0.395}] -3.2
set out_top [expr {[row_y 6] + 0.18}]
rect m2 [expr {$xa - 0.595}] -3.38 [expr {$xa - 0.195}] $out_top
rect m2 [expr {$xb + 0.195}] -3.38 [expr {$xb + 0.595}] $out_top

# mirror drains to cascode sources
foreach {xd yd xs} [list [expr {$xm - 4.145}] [expr {$ym + 0.2}] [expr {$xm + 0.645}] \
                        [expr {$xra + 4.145}] [expr {$ya + 0.18}] [expr {$xca - 0.645}] \
                        [expr {$xrb - 4.145}] [expr {$ya + 0.18}] [expr {$xcb + 0.645}]] {
    via1 $xd $yd
    via1 $xs -7.4
    rect m2 [expr {$xd - 0.2}] $yd [expr {$xd + 0.2}] -9.4
    rect m2 [expr {min($xd, $xs) - 0.2}] -9.8 [expr {max($xd, $xs) + 0.2}] -9.4
    rect m2 [expr {$xs - 0.2}] -9.8 [expr {$xs + 0.2}] -7.4
}

# mirror sources to their rings
foreach {xs yt} [list [expr {$xm + 4.145}] [expr {$ym + 1.155}] \
                     [expr {$xra - 4.145}] [expr {$ya + 1.005}] \
                     [expr {$xrb + 4.145}] [expr {$ya + 1.005}]] {
    rect m1 [expr {$xs - 0.115}] [expr {$yt - 0.6}] [expr {$xs + 0.115}] [expr {$yt + 0.145}]
    mcon [expr {$xs - 0.085}] [expr {$yt - 0.085}] [expr {$xs + 0.085}] [expr {$yt + 0.085}]
}

# gate lines
rect m1 [expr {$xca - 0.48}] [expr {$yc - 2.755}] [expr {$xm + 0.48}] [expr {$yc - 2.525}]
rect m1 [expr {$xra - 3.98}] [expr {$ya - 0.605}] [expr {$xm + 3.98}] [expr {$ya - 0.375}]

# VDD along the lower edge of every ring
foreach x [list $xm $xca $xcb] {
    mcon [expr {$x - 0.7}] [expr {$yc - 3.24}] [expr {$x + 0.7}] [expr {$yc - 3.07}]
}
foreach {x y} [list $xm $ym $xra $ya $xrb $ya] {
    set yb [expr {$y - ($y == $ym ? 1.24 : 1.09)}]
    mcon [expr {$x - 4.2}] $yb [expr {$x + 4.2}] [expr {$yb + 0.17}]
}
rect m1 -29.1 [expr {$yc - 3.30}] [expr {$xm + 1.4}] [expr {$yc - 3.01}]
rect m1 -29.1 [expr {$ya - 1.15}] [expr {$xm + 4.9}] [expr {$ya - 0.86}]
rect m1 -29.1 [expr {$ya - 1.15}] -28.8 [expr {$yc - 3.01}]

# GATE LINE BUFFER
# MFP, the sink pair and MF stand in one row below the copies. The sink pair is one cell of
# four fingers with strips FB VSS NG VSS NG, so MFB is its first finger and MFS the other three.
set yr -21.5
set xp -6.0
set xs 3.0
set xf 9.5

place MFP sky130_fd_pr__pfet_01v8 $feed $xp $yr
place MFBS sky130_fd_pr__nfet_01v8 $sink $xs $yr
place MF sky130_fd_pr__nfet_01v8_lvt $follow $xf $yr

# VG down to the MFP gate
via1 $xp -13.89
rect m2 [expr {$xp - 0.2}] [expr {$yr + 4.14}] [expr {$xp + 0.2}] -13.89
via1 $xp [expr {$yr + 4.14}]

# MFP ring and source to VDD
mcon -9.5 [expr {$yr + 4.57}] -8.5 [expr {$yr + 4.74}]
rect m1 -9.56 [expr {$yr + 4.51}] -8.44 [expr {$ya - 0.86}]
rect li [expr {$xp - 4.8}] [expr {$yr - 0.2}] [expr {$xp - 4.06}] [expr {$yr + 0.2}]

# FB: MFP drain, MFB drain and the sink gates
rect m1 [expr {$xp + 4.03}] [expr {$yr - 0.2}] [expr {$xs - 2.465}] [expr {$yr + 0.2}]
rect m1 [expr {$xs - 2.695}] [expr {$yr + 1.8}] [expr {$xs - 2.465}] [expr {$yr + 2.235}]
rect m1 [expr {$xs - 2.695}] [expr {$yr + 2.005}] [expr {$xs + 2.415}] [expr {$yr + 2.235}]

# sink sources to their ring, and the ring to MF's ring in li
foreach dx {-1.29 1.29} {
    set x [expr {$xs + $dx}]
    mcon [expr {$x - 0.085}] [expr {$yr - 2.715}] [expr {$x + 0.085}] [expr {$yr - 2.545}]
    rect m1 [expr {$x - 0.115}] [expr {$yr - 2.7}] [expr {$x + 0.115}] [expr {$yr - 2.1}]
}
rect li [expr {$xs + 3.1}] [expr {$yr - 1.7}] [expr {$xf - 2.1}] [expr {$yr - 1.3}]

# NG: sink drains and follower sources, up to the spine
foreach x [list $xs [expr {$xs + 2.58}] [expr {$xf - 1.58}] $xf [expr {$xf + 1.58}]] {
    via1 $x [expr {$yr - 1.5}]
}
rect m2 [expr {$xs - 0.2}] [expr {$yr - 1.7}] 12.5 [expr {$yr - 1.3}]
rect m2 12.1 [expr {$yr - 1.7}] 12.5 -2.2

# ND to the follower gates
rect m1 [expr {$xf - 1.415}] [expr {$yr + 5.005}] [expr {$xf + 1.415}] [expr {$yr + 5.235}]
via1 [expr {$xf - 0.9}] [expr {$yr + 5.2}]
rect m2 6.8 [expr {$yr + 5.0}] [expr {$xf - 0.7}] [expr {$yr + 5.4}]
rect m2 6.8 [expr {$yr + 5.0}] 7.2 -3.02

# VDD to the follower drains
foreach dx {-0.79 0.79} {
    via1 [expr {$xf + $dx}] [expr {$yr + 2.5}]
}
rect m2 5.7 [expr {$yr + 2.3}] [expr {$xf + 0.99}] [expr {$yr + 2.7}]
rect m2 5.7 [expr {$yr + 2.3}] 6.1 [expr {$ya - 1.0}]
via1 5.9 [expr {$ya - 1.0}]
rect m1 [expr {$xm + 4.9}] [expr {$ya - 1.15}] 6.1 [expr {$ya - 0.86}]

# VSS from the column rail to MF's ring
rect m1 10.765 -1.36 13.3 -1.0
rect m1 13.0 [expr {$yr - 0.3}] 13.3 -1.0
mcon [expr {$xf + 2.065}] [expr {$yr - 0.2}] [expr {$xf + 2.235}] [expr {$yr + 0.2}]
rect m1 [expr {$xf + 2.0}] [expr {$yr - 0.3}] 13.3 [expr {$yr + 0.3}]

# LABELS
pin VDD m1 -29.1 [expr {$ya - 1.15}] -28.8 [expr {$ya - 0.86}]
pin VSS m1 10.765 -1.36 11.055 -1.0
pin VG m1 [expr {$xra - 3.98}] [expr {$ya - 0.605}] [expr {$xra - 3.6}] [expr {$ya - 0.375}]
pin VCP m1 [expr {$xca - 0.48}] [expr {$yc - 2.755}] [expr {$xca - 0.2}] [expr {$yc - 2.525}]
for {set k 0} {$k < 6} {incr k} {
    set y [row_y $k]
    pin D$k m1 -29.5 [expr {$y - 0.89}] -29.2 [expr {$y - 0.66}]
}
for {set k 0} {$k < 6} {incr k} {
    set y [row_y $k]
    pin D${k}_B m1 -29.5 [expr {$y + 0.66}] -29.2 [expr {$y + 0.89}]
}
pin OUTA m2 [expr {$xa - 0.595}] [expr {$out_top - 0.4}] [expr {$xa - 0.195}] $out_top
pin OUTB m2 [expr {$xb + 0.195}] [expr {$out_top - 0.4}] [expr {$xb + 0.595}] $out_top
pin CMPMODE m1 -29.5 [expr {[row_y 7] + 0.66}] -29.2 [expr {[row_y 7] + 0.91}]

pin NG m2 -0.2 $last_y 0.2 [expr {$last_y + 0.4}] 0
pin ND m2 [expr {$nd_x - 0.15}] $last_y [expr {$nd_x + 0.15}] [expr {$last_y + 0.4}] 0
pin FB m1 [expr {$xp + 4.03}] [expr {$yr - 0.2}] [expr {$xp + 4.4}] [expr {$yr + 0.2}] 0
for {set k 0} {$k < 6} {incr k} {
    set x [lindex $track_x $k]
    pin T$k m2 [expr {$x - 0.2}] [expr {$last_y - 0.2}] [expr {$x + 0.2}] [expr {$last_y + 0.2}] 0
}
set x [lindex $track_x 6]
pin TH m2 [expr {$x - 0.2}] [expr {$half_y - 0.2}] [expr {$x + 0.2}] [expr {$half_y + 0.2}] 0
pin CMPMODE_B m1 [expr {$xb - 0.51}] [expr {[row_y 6] + 1.2}] [expr {$xb - 0.28}] [expr {[row_y 6] + 1.5}] 0

# WRITE
select top cell
writeall force
gds write trim_dac
quit -noprompt
