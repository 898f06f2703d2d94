# sizes that may change
set INW 3.0         ;# comparator input pair XMinp/XMinn, W (um)
set INL 0.5         ;# and L
set INMODEL nfet_01v8_lvt
set CU 7.0          ;# side of a unit MIM of the sampling capacitors (um); each Cs is two units (207 fF)
set CIN4 2.75       ;# side of the fourth differentiator's stand-in loads
set CREF 25.0       ;# side of each of the four vref decoupling units

# drawing helpers
set TOP jiaskdiff_core
load $TOP -force
snap internal
box values 0 0 0 0

proc I {v} { return [expr {int(round($v * 200.0))}] }
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [I $x1] [I $y1] [I $x2] [I $y2]
    paint $layer
}
# a rectangle of half width hx and half height hy centred on (x, y)
proc centred {layer x y hx hy} {
    rect $layer [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
}

# vias, centred on (x, y)
proc via1 {x y} {
    centred metal1 $x $y 0.13 0.2
    centred metal2 $x $y 0.2 0.15
    centred via1 $x $y 0.13 0.13
}
proc via2 {x y} {
    centred metal2 $x $y 0.2 0.15
    centred metal3 $x $y 0.2 0.2
    centred via2 $x $y 0.14 0.14
}
proc via3 {x y} {
    centred metal3 $x $y 0.25 0.25
    centred metal4 $x $y 0.2 0.2
    centred via3 $x $y 0.16 0.16
}
proc via4 {x y} {
    centred metal4 $x $y 0.7 0.7
    centred metal5 $x $y 0.9 0.9
    centred via4 $x $y 0.59 0.59
}

# metal3 columns are kept in a list and checked against each other
set M3COLS {}
proc m3col {net x y1 y2 {w 0.3}} {
    global M3COLS
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    foreach c $M3COLS {
        lassign $c n cx cy1 cy2 cw
        if {$n ne $net && abs($cx - $x) < ($w + $cw) / 2.0 + 0.35 && $y1 < $cy2 + 0.5 && $cy1 < $y2 + 0.5} {
            error "metal3 column of $net at $x ($y1..$y2) meets $n at $cx ($cy1..$cy2)"
        }
    }
    lappend M3COLS [list $net $x $y1 $y2 $w]
    rect metal3 [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2
}

# devices
set DEVCELL [dict create]
proc devcell {model w l} {
    global DEVCELL TOP
    set key "$model $w $l"
    if {![dict exists $DEVCELL $key]} {
        set c [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf 1 topc 0 viagl 100]
        load $TOP
        dict set DEVCELL $key $c
    }
    return [dict get $DEVCELL $key]
}
proc isp {model} { return [string match pfet* $model] }
# half width and half height of a device as drawn (implant or well edge)
proc dev_hw {model l} { if {[isp $model]} { return [expr {$l/2.0 + 0.98}] } else { return [expr {$l/2.0 + 0.925}] } }
proc dev_hh {model w} { if {[isp $model]} { return [expr {$w/2.0 + 0.92}] } else { return [expr {$w/2.0 + 0.84}] } }
# gap between neighbours: wells merge, implants keep apart
proc dev_gap {m1 m2} {
    set p1 [isp $m1]; set p2 [isp $m2]
    if {$p1 && $p2} { return 0.0 }
    if {!$p1 && !$p2} { return 0.3 }
    return 0.6
}

# place a list of device records {inst model w l left gate right} going right (dir 1) or left (dir -1)
# from the edge x0; returns the records with their centre appended
proc place_run {devs x0 dir prevmodel} {
    set out {}
    set x $x0
    foreach d $devs {
        lassign $d inst model w l
        set hw [dev_hw $model $l]
        if {$prevmodel ne ""} { set x [expr {$x + $dir * [dev_gap $prevmodel $model]}] }
        set cx [expr {$x + $dir * $hw}]
        lappend out [concat $d $cx]
        set x [expr {$cx + $dir * $hw}]
        set prevmodel $model
    }
    return [list $out $x]
}

# rows
# A row: devices at height y0; banks U (upper) and L (lower) of metal2 tracks.
# tracks: list of groups, each group a list of nets sharing one track (their spans must not overlap).
set TPITCH 0.5
# the trim units (MOS capacitors on xp and xn)
set LOWDEVS {*_Mtp* *_Mtn* *_Mthalf *_Mthdum}
proc row_make {name y0 placed utr ltr} {
    global R TPITCH EXT LOWDEVS
    set hmax 0
    foreach d $placed {
        lassign $d inst model w l
        set hh [dev_hh $model $w]
        if {$hh > $hmax} { set hmax $hh }
    }
    set R($name,y0) $y0
    set R($name,nets,U) {}
    set R($name,nets,L) {}
    set R($name,shields) {}
    set i 0
    foreach g $utr {
        set yy [expr {$y0 + $hmax + 0.9 + $i * $TPITCH}]
        if {$g eq "="} { lappend R($name,shields) $yy; incr i; continue }
        foreach n $g { set R($name,U,$n) $yy; lappend R($name,nets,U) $n }
        incr i
    }
    set R($name,top) [expr {$y0 + $hmax + 0.9 + ($i - 1) * $TPITCH + 0.15}]
    set i 0
    foreach g $ltr {
        set yy [expr {$y0 - $hmax - 0.9 - $i * $TPITCH}]
        if {$g eq "="} { lappend R($name,shields) $yy; incr i; continue }
        foreach n $g { set R($name,L,$n) $yy; lappend R($name,nets,L) $n }
        incr i
    }
    set R($name,bot) [expr {$y0 - $hmax - 0.9 - ($i - 1) * $TPITCH - 0.15}]
    set R($name,groups) [list $utr $ltr]
    set xmin 1e9; set xmax -1e9
    foreach d $placed {
        lassign $d inst model w l left gate right cx
        # devices whose gate is the sensitive net sit on the row's bottom line: short gate wires
        set cy $y0
        foreach pat $LOWDEVS { if {[string match $pat $inst]} { set cy [expr {$y0 - $hmax + [dev_hh $model $w]}] } }
        set c [devcell $model $w $l]
        box values [I $cx] [I $cy] [I $cx] [I $cy]
        getcell $c child 0 0
        identify $inst
        set hw [dev_hw $model $l]
        if {$cx - $hw < $xmin} { set xmin [expr {$cx - $hw}] }
        if {$cx + $hw > $xmax} { set xmax [expr {$cx + $hw}] }
        set sd [expr {$l/2.0 + 0.145}]
        # sources and drains up
        foreach {px net} [list [expr {$cx - $sd}] $left [expr {$cx + $sd}] $right] {
            set ty [rowy $name U $net]
            rect metal1 [expr {$px-0.115}] $cy [expr {$px+0.115}] [expr {$ty+0.2}]
            via1 $px $ty
            ext_add $name U $net $px
        }
        # gate down, from the bottom contact
        if {[isp $model]} { set gy [expr {$cy - $w/2.0 - 0.14}]; set by [expr {$cy - $w/2.0 - 0.63}]; set body vdd
        } else { set gy [expr {$cy - $w/2.0 - 0.12}]; set by [expr {$cy - $w/2.0 - 0.605}]; set body vss }
        set ty [rowy $name L $gate]
        rect metal1 [expr {$cx-0.115}] $gy [expr {$cx+0.115}] [expr {$ty-0.2}]
        via1 $cx $ty
        ext_add $name L $gate $cx
        # body: the guard ring's metal1 on its left side, down
        set bx [expr {$cx - $l/2.0 - 0.715}]
        set ty [rowy $name L $body]
        rect metal1 [expr {$bx-0.115}] [expr {$by+0.1}] [expr {$bx+0.115}] [expr {$ty-0.2}]
        via1 $bx $ty
        ext_add $name L $body $bx
    }
    set R($name,xmin) $xmin
    set R($name,xmax) $xmax
}
proc rowy {row bank net} {
    global R
    if {![info exists R($row,$bank,$net)]} { error "row $row has no $bank track for $net" }
    return $R($row,$bank,$net)
}
proc ext_add {row bank net x} {
    global EXT
    if {![info exists EXT($row,$bank,$net)]} { set EXT($row,$bank,$net) [list $x $x]; return }
    lassign $EXT($row,$bank,$net) a b
    if {$x < $a} { set a $x }
    if {$x > $b} { set b $x }
    set EXT($row,$bank,$net) [list $a $b]
}
# a via2 onto a net's track at x (the track is stretched to reach it)
proc tap {row bank net x} {
    set y [rowy $row $bank $net]
    via2 $x $y
    ext_add $row $bank $net $x
    return $y
}
proc tracks_draw {row} {
    global R EXT SPX
    # shields: vss tracks between sensitive nets, the row's whole length, out to the vss column
    foreach y $R($row,shields) {
        rect metal2 [expr {$R($row,xmin) - 0.5}] [expr {$y - 0.15}] [expr {$SPX(vss) + 0.2}] [expr {$y + 0.15}]
        via2 $SPX(vss) $y
    }
    foreach bank {U L} groups $R($row,groups) {
        foreach g $groups {
            if {$g eq "="} { continue }
            set spans {}
            foreach n $g {
                if {![info exists EXT($row,$bank,$n)]} { continue }
                lassign $EXT($row,$bank,$n) a b
                foreach s $spans {
                    lassign $s sn sa sb
                    if {$a < $sb + 0.8 && $sa < $b + 0.8} { error "row $row: $n and $sn overlap on one track" }
                }
                lappend spans [list $n $a $b]
                set y $R($row,$bank,$n)
                rect metal2 [expr {$a-0.25}] [expr {$y-0.15}] [expr {$b+0.25}] [expr {$y+0.15}]
            }
        }
    }
}

# comparator (latch_comp), two rows
# Row a: the input pair, the cross-coupled pair, the precharge devices and the trim units and their drivers,
# mirrored about the tail device (x = 0).  Row b, under it: the equaliser on x = 0 with the output
# inverters and the SR latch mirrored about it, then the tail precharge and the reset inverter.
# records: inst model w l left gate right  (left/right: the two diffusion terminals)
proc comp_rows {} {
    global INW INL INMODEL
    set center [list [list Mtail nfet_01v8 4 0.15 tail lat vss]]
    set right [list \
        [list Minn $INMODEL $INW $INL tail inn xn] \
        [list Mcnb nfet_01v8 2 0.3 xn oa ob] \
        [list Mpob pfet_01v8 0.5 0.15 ob lat vdd] \
        [list Mcpb pfet_01v8 1.5 0.3 ob oa vdd] \
        [list Mpxn pfet_01v8 0.5 0.15 xn lat vdd] \
        [list Mthdum nfet_01v8 0.42 0.15 vdd xn vdd]]
    set left [list \
        [list Minp $INMODEL $INW $INL xp inp tail] \
        [list Mcna nfet_01v8 2 0.3 oa ob xp] \
        [list Mpoa pfet_01v8 0.5 0.15 vdd lat oa] \
        [list Mcpa pfet_01v8 1.5 0.3 vdd ob oa] \
        [list Mpxp pfet_01v8 0.5 0.15 vdd lat xp] \
        [list Mthalf nfet_01v8 0.42 0.15 halfb xp halfb]]
    # trim units: binary groups, LSB next to the core
    foreach {b n} {0 1 1 2 2 4 3 8 4 16} {
        for {set i 0} {$i < $n} {incr i} {
            lappend right [list Mtn${b}_$i nfet_01v8 0.84 0.15 tn${b}b xn tn${b}b]
            lappend left [list Mtp${b}_$i nfet_01v8 0.84 0.15 tp${b}b xp tp${b}b]
        }
    }
    # trim drivers
    foreach {b wp wn} {0 0.84 0.42 1 0.84 0.42 2 1.68 0.84 3 3.36 1.68 4 6.72 3.36} {
        lappend right [list Min_tn$b nfet_01v8 $wn 0.15 vss tn$b tn${b}b] [list Mip_tn$b pfet_01v8 $wp 0.15 vdd tn$b tn${b}b]
        lappend left [list Min_tp$b nfet_01v8 $wn 0.15 tp${b}b tp$b vss] [list Mip_tp$b pfet_01v8 $wp 0.15 tp${b}b tp$b vdd]
    }
    lappend left [list Min_half nfet_01v8 0.42 0.15 halfb half vss] [list Mip_half pfet_01v8 0.84 0.15 halfb half vdd]
    # place: the core device centred on x = 0, the two sides outwards, mirrored
    set c [lindex $center 0]
    set hw [dev_hw [lindex $c 1] [lindex $c 3]]
    set placed [list [concat $c 0.0]]
    lassign [place_run $right $hw 1 [lindex $c 1]] pr xr
    lassign [place_run $left [expr {-$hw}] -1 [lindex $c 1]] pl xl
    set rowa [concat $placed $pr $pl]
    # row b: the equaliser on x = 0, the output inverters and the SR latch's halves mirrored about it,
    # the tail precharge and reset inverter at the right end
    set eq [list Meq pfet_01v8 0.5 0.15 oa rstb ob]
    set bl [list \
        [list Miobn nfet_01v8 0.42 0.15 vss ob setb] \
        [list Miobp pfet_01v8 0.84 0.15 setb ob vdd] \
        [list Msn2 nfet_01v8 0.42 0.15 vss doutb dout] \
        [list Msn1 nfet_01v8 0.42 0.15 dout setb vss] \
        [list Msp2 pfet_01v8 1.26 0.15 sq doutb dout] \
        [list Msp1 pfet_01v8 1.26 0.15 vdd setb sq]]
    set br [list \
        [list Mioan nfet_01v8 0.42 0.15 seta oa vss] \
        [list Mioap pfet_01v8 0.84 0.15 vdd oa seta] \
        [list Mrn2 nfet_01v8 0.42 0.15 doutb dout vss] \
        [list Mrn1 nfet_01v8 0.42 0.15 vss seta doutb] \
        [list Mrp2 pfet_01v8 1.26 0.15 doutb dout sqb] \
        [list Mrp1 pfet_01v8 1.26 0.15 sqb seta vdd] \
        [list Mtailpre nfet_01v8 0.5 0.15 vdd rst tail] \
        [list Mrstp pfet_01v8 0.84 0.15 vdd rst rstb] \
        [list Mrstn nfet_01v8 0.42 0.15 vss rst rstb]]
    set hw [dev_hw [lindex $eq 1] [lindex $eq 3]]
    lassign [place_run $br $hw 1 [lindex $eq 1]] pr xr
    lassign [place_run $bl [expr {-$hw}] -1 [lindex $eq 1]] pl xl
    set rowb [concat [list [concat $eq 0.0]] $pr $pl]
    return [list $rowa $rowb]
}

# rename a comparator's nets for channel k
proc comp_net {k n} {
    switch -regexp -matchvar m -- $n {
        {^inp$} { return vdiff$k }
        {^inn$} { return vdum$k }
        {^lat$} { return lat$k }
        {^rst$} { return rst$k }
        {^half$} { return half }
        {^dout$} { return dec$k }
        {^vdd$} { return vdd }
        {^vss$} { return vss }
        {^tp([0-4])$} { return tp${k}_[lindex $m 1] }
        {^tn([0-4])$} { return tn${k}_[lindex $m 1] }
        default { return c${k}_$n }
    }
}
proc comp_tracks {k} {
    # "=" is a vss shield between neighbours that should not couple
    set ua {{xp xn} {tp0b tn0b} {tp1b tn1b} {tp2b tn2b} {tp3b tn3b} {tp4b tn4b} {halfb} {tail} = {oa} = {ob} = {vdd} {vss}}
    set la {{xp xn} {inp inn} {vss} {vdd} {lat} {oa} = {ob} {half} {tp0} {tp1} {tp2} {tp3} {tp4} {tn0} {tn1} {tn2} {tn3} {tn4}}
    set ub {{oa} = {ob} = {tail} {seta} {setb} {sq} {sqb} {dout} {doutb} {rstb} {vdd} {vss}}
    set lb {{lat} {rst} {rstb} {oa} = {ob} {seta} {setb} {dout} {doutb} {vdd} {vss}}
    set out {}
    foreach bank [list $ua $la $ub $lb] {
        set b {}
        foreach g $bank {
            if {$g eq "="} { lappend b $g; continue }
            set gg {}; foreach n $g { lappend gg [comp_net $k $n] }; lappend b $gg
        }
        lappend out $b
    }
    return $out
}
proc comp_placed {k} {
    set out {}
    foreach rowp [comp_rows] {
        set o {}
        foreach d $rowp {
            lassign $d inst model w l left gate right cx
            lappend o [list c${k}_$inst $model $w $l [comp_net $k $left] [comp_net $k $gate] [comp_net $k $right] $cx]
        }
        lappend out $o
    }
    return $out
}
proc row_height {placed ntu ntl} {
    global TPITCH
    set hmax 0
    foreach d $placed { set hh [dev_hh [lindex $d 1] [lindex $d 2]]; if {$hh > $hmax} { set hmax $hh } }
    return [list [expr {$hmax + 0.9 + ($ntl - 1) * $TPITCH + 0.15}] [expr {$hmax + 0.9 + ($ntu - 1) * $TPITCH + 0.15}]]
}

# differentiators (sc_diff), one row of four
proc scd_placed {} {
    set out {}
    set x -1e9
    set prev ""
    set blocks {}
    foreach k {1 2 3 4} {
        set devs [list \
            [list XM1 nfet_01v8_lvt 0.5 0.15 venv sa x] \
            [list XM2 pfet_01v8_lvt 1 0.35 venv sa_b x] \
            [list XM3 nfet_01v8_lvt 0.5 0.15 venv sb x] \
            [list XM4 pfet_01v8_lvt 1 0.35 venv sb_b x] \
            [list XM6 pfet_01v8_lvt 0.84 0.35 vref sc_b vdiff] \
            [list XM5 nfet_01v8_lvt 0.42 0.15 vref sc vdiff] \
            [list XM7 nfet_01v8_lvt 0.42 0.15 vdum sc vref] \
            [list XM8 pfet_01v8_lvt 0.84 0.35 vdum sc_b vref] \
            [list XM12 pfet_01v8_lvt 1 0.35 xd vdd venv] \
            [list XM11 nfet_01v8_lvt 0.5 0.15 xd vss venv] \
            [list XM10 pfet_01v8_lvt 1 0.35 xd vdd venv] \
            [list XM9 nfet_01v8_lvt 0.5 0.15 xd vss venv]]
        set r {}
        foreach d $devs {
            lassign $d inst model w l left gate right
            set nl {}
            foreach n [list $left $gate $right] {
                switch -- $n {
                    venv - vref - vdd - vss { lappend nl $n }
                    sa - sb - sc { lappend nl $n$k }
                    sa_b - sb_b - sc_b { lappend nl [string index $n 0][string index $n 1]${k}_b }
                    default { lappend nl $n$k }
                }
            }
            lappend r [concat d${k}_$inst $model $w $l $nl]
        }
        lappend blocks $r
    }
    # four blocks, 3 um apart, centred on x = 0
    set all {}
    set x 0.0
    foreach b $blocks {
        lassign [place_run $b $x 1 ""] p x
        set all [concat $all $p]
        set x [expr {$x + 3.0}]
    }
    set shift [expr {-($x - 3.0) / 2.0}]
    set out {}
    foreach d $all { lset d 7 [expr {[lindex $d 7] + $shift}]; lappend out $d }
    return $out
}
proc scd_tracks {} {
    # each comparator input between its own capacitor's other plate and a vss shield
    set u {{venv} =}
    foreach k {1 2 3 4} { lappend u x$k vdiff$k = vdum$k xd$k = }
    lappend u vref
    set l {{vss} {vdd}}
    foreach k {1 2 3 4} { foreach s {sa sb sc} { lappend l $s$k ${s}${k}_b } }
    return [list $u $l]
}

# build the rows, bottom to top
set y 0.0
set rowsorder {}
foreach k {3 2 1} {
    lassign [comp_placed $k] pa pb
    lassign [comp_tracks $k] uta lta utb ltb
    foreach row [list comp${k}b comp${k}a] p [list $pb $pa] ut [list $utb $uta] lt [list $ltb $lta] {
        lassign [row_height $p [llength $ut] [llength $lt]] below above
        set y [expr {$y + $below}]
        row_make $row $y $p $ut $lt
        set PLACED($row) $p
        set y [expr {$y + $above + 3.0}]
        lappend rowsorder $row
    }
}
set p [scd_placed]
lassign [scd_tracks] ut lt
lassign [row_height $p [llength $ut] [llength $lt]] below above
set y [expr {$y + $below}]
row_make scd $y $p $ut $lt
set y [expr {$y + $above}]
lappend rowsorder scd
set YSCDTOP $y

# comparator links
proc devx {row inst} {
    global PLACED
    foreach d $PLACED($row) { if {[lindex $d 0] eq $inst} { return [lindex $d 7] } }
    error "no $inst in $row"
}
set RIGHTX -1e9
foreach r $rowsorder { if {$R($r,xmax) > $RIGHTX} { set RIGHTX $R($r,xmax) } }
set LEFTX 1e9
foreach r $rowsorder { if {$R($r,xmin) < $LEFTX} { set LEFTX $R($r,xmin) } }
foreach k {1 2 3} {
    set row comp${k}a
    # xp and xn: between the half-unit trim device and the precharge pfet, mirrored
    set xl [expr {([devx $row c${k}_Mthalf] + [devx $row c${k}_Mpxp]) / 2.0}]
    set xr [expr {-$xl}]
    foreach {net x} [list c${k}_xp $xl c${k}_xn $xr] {
        set y1 [tap $row L $net $x]
        set y2 [tap $row U $net $x]
        m3col $net $x $y1 $y2
    }
    # oa and ob (mirrored, inside the input columns so that no other channel's input runs beside them)
    # and tail: from row a's upper bank down to row b
    foreach {n x banks} {oa -4.0 {aU aL bU bL} ob 4.0 {aU aL bU bL} tail 0.0 {aU bU}} {
        set net c${k}_$n
        set ys {}
        foreach rb $banks { lappend ys [tap comp${k}[string index $rb 0] [string index $rb 1] $net $x] }
        m3col $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }
    # row b's own nets: at its right end
    set row comp${k}b
    set i 0
    foreach n {rstb seta setb doutb} {
        set net c${k}_$n
        set x [expr {$R($row,xmax) + 1.0 + $i * 0.8}]
        set y1 [tap $row L $net $x]
        set y2 [tap $row U $net $x]
        m3col $net $x $y1 $y2
        incr i
    }
}
set SPINEX [expr {$RIGHTX + 3.0}]

# comparator inputs: straight up to the differentiators
set XIN {1 7.0 2 9.0 3 11.0}
foreach k {1 2 3} {
    set d [dict get $XIN $k]
    foreach {net x} [list vdiff$k [expr {-$d}] vdum$k $d] {
        set y1 [tap comp${k}a L $net $x]
        set y2 [tap scd U $net $x]
        m3col $net $x $y1 $y2
    }
}
# vss columns between them, and between them and the comparators' oa and ob columns (x = +-4),
# tied to every vss track they cross
foreach {d rows} {
    5.0 {comp2b comp2a comp1b comp1a}
    8.0 {comp1b comp1a scd}
    10.0 {comp2b comp2a comp1b comp1a scd}
} {
    foreach x [list [expr {-$d}] $d] {
        set ys {}
        foreach row $rows {
            foreach bank {U L} { if {[info exists R($row,$bank,vss)]} { lappend ys [tap $row $bank vss $x] } }
        }
        m3col vss $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }
}

# sampling capacitor array
# 6 x 6 units of CU x CU, the outer ring dummies tied to vss. Active units (c, r), c, r = 1..4:
#   r4: D2 R2 D1 R1
#   r3: D4 R4 D3 R3
#   r2: R3 D3 R4 D4
#   r1: R1 D1 R2 D2
# Rk = channel k's Cs (top vdiffk, bottom xk), Dk = its dummy (top vdumk, bottom xdk);
# each capacitor's two units are point-symmetric about the centre.
set capunit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $CU l $CU]
load $TOP
# unit geometry (from the generator): capm x from -(CU/2+0.73) to CU/2-0.73
set CM_L [expr {-($CU/2.0 + 0.73)}]
set CM_R [expr {$CU/2.0 - 0.73}]
set M3_L [expr {$CM_L - 0.2}]
set M3_R [expr {$CM_R + 1.66}]
set M3_H [expr {$CU/2.0 + 0.2}]
set M4_L [expr {$CM_L + 0.195}]
set M4_R [expr {$CM_R - 0.195}]
set M4S_L [expr {$CM_R + 1.16}]
set PX [expr {($M3_R - $M3_L) + 12.1}]
set PY [expr {2 * $M3_H + 1.2}]
set ARRAYY0 [expr {$YSCDTOP + 4.0 + $M3_H}]
proc ax {c} { global PX; return [expr {($c - 2.5) * $PX}] }
proc ay {r} { global PY ARRAYY0; return [expr {$ARRAYY0 + $r * $PY}] }
set PATTERN {
    1 1 R1  2 1 D1  3 1 R2  4 1 D2
    1 2 R3  2 2 D3  3 2 R4  4 2 D4
    1 3 D4  2 3 R4  3 3 D3  4 3 R3
    1 4 D2  2 4 R2  3 4 D1  4 4 R1
}
for {set c 0} {$c < 6} {incr c} {
    for {set r 0} {$r < 6} {incr r} {
        box values [I [ax $c]] [I [ay $r]] [I [ax $c]] [I [ay $r]]
        getcell $capunit child 0 0
        identify cs_${c}_$r
    }
}
foreach {c r u} $PATTERN {
    set k [string index $u 1]
    if {[string index $u 0] eq "R"} { set top vdiff$k; set bot x$k } else { set top vdum$k; set bot xd$k }
    set X [ax $c]; set Y [ay $r]
    # bottom plate: metal3 to the channel on the right, track r-1 (nearest the unit for row 1); vss shields between
    set tx [expr {$X + $M3_R + 0.65 + ($r - 1) * 1.6}]
    rect metal3 [expr {$X + $M3_R - 0.1}] [expr {$Y - 0.5}] [expr {$tx + 0.15}] [expr {$Y + 0.5}]
    set ty [tap scd U $bot $tx]
    m3col $bot $tx $ty [expr {$Y + 0.5}]
    # top plate: metal4 to the channel on the left, track r-1 nearest the unit; vss shields between
    set tx4 [expr {$X + $M4_L - 0.65 - ($r - 1) * 1.6}]
    rect metal4 [expr {$tx4 - 0.15}] [expr {$Y - 0.5}] [expr {$X + $M4_L + 0.1}] [expr {$Y + 0.5}]
    set ty [tap scd U $top $tx4]
    via3 $tx4 $ty
    rect metal4 [expr {$tx4 - 0.15}] $ty [expr {$tx4 + 0.15}] [expr {$Y + 0.5}]
}
# shields (vss) between the top-plate tracks (metal4) and between the bottom-plate tracks (metal3) of a
# channel: each from below the stub of the row above it down to the highest shield track of the
# differentiators' row
set YSH -1e9
foreach y $R(scd,shields) { if {$y > $YSH} { set YSH $y } }
for {set c 1} {$c <= 4} {incr c} {
    for {set i 0} {$i < 3} {incr i} {
        set sx [expr {[ax $c] + $M4_L - 0.65 - ($i + 0.5) * 1.6}]
        rect metal4 [expr {$sx - 0.15}] $YSH [expr {$sx + 0.15}] [expr {[ay [expr {$i + 2}]] - 1.0}]
        via3 $sx $YSH
        via2 $sx $YSH
        set sx [expr {[ax [expr {$c - 1}]] + $M3_R + 0.65 + ($i + 0.5) * 1.6}]
        m3col vss $sx $YSH [expr {[ay [expr {$i + 2}]] - 1.0}]
        via2 $sx $YSH
    }
}
# dummies: top plate shorted to the bottom plate's metal4 strip; plates joined to vss
for {set c 0} {$c < 6} {incr c} {
    for {set r 0} {$r < 6} {incr r} {
        if {$c >= 1 && $c <= 4 && $r >= 1 && $r <= 4} { continue }
        set X [ax $c]; set Y [ay $r]
        rect metal4 [expr {$X + $M4_R - 0.2}] [expr {$Y - 0.5}] [expr {$X + $M4S_L + 0.3}] [expr {$Y + 0.5}]
    }
}
# left and right dummy columns, and the top row: one metal3 piece each
rect metal3 [expr {[ax 0] + $M3_L}] [expr {[ay 0] - $M3_H}] [expr {[ax 0] + $M3_R}] [expr {[ay 5] + $M3_H}]
rect metal3 [expr {[ax 5] + $M3_L}] [expr {[ay 0] - $M3_H}] [expr {[ax 5] + $M3_R}] [expr {[ay 5] + $M3_H}]
rect metal3 [expr {[ax 0] + $M3_L}] [expr {[ay 5] - $M3_H}] [expr {[ax 5] + $M3_R}] [expr {[ay 5] + $M3_H}]
# bottom row: a metal2 strap under the units, out to the vss column
set YVS [ay 0]
for {set c 0} {$c < 6} {incr c} { via2 [expr {[ax $c] + ($CM_R + $M4S_L) / 2.0}] $YVS }

# plate ballast: one unit from each outer plate (xk, xdk) to vss, two rows of four left of the array,
# xk beside xdk; bottom plates one metal3 piece joined to the left dummy column
set BALLAST {
    -4 0 x1  -3 0 xd1  -2 0 x2  -1 0 xd2
    -4 1 x3  -3 1 xd3  -2 1 x4  -1 1 xd4
}
foreach {c r net} $BALLAST {
    set X [ax $c]; set Y [ay $r]
    box values [I $X] [I $Y] [I $X] [I $Y]
    getcell $capunit child 0 0
    identify cg_[expr {$c + 4}]_$r
    # top plate: metal4 stub to the left, then down to the differentiator row, track r nearest the unit
    set tx4 [expr {$X + $M4_L - 0.65 - $r * 1.6}]
    rect metal4 [expr {$tx4 - 0.15}] [expr {$Y - 0.5}] [expr {$X + $M4_L + 0.1}] [expr {$Y + 0.5}]
    set ty [tap scd U $net $tx4]
    via3 $tx4 $ty
    rect metal4 [expr {$tx4 - 0.15}] $ty [expr {$tx4 + 0.15}] [expr {$Y + 0.5}]
}
rect metal3 [expr {[ax -4] + $M3_L}] [expr {[ay 0] - $M3_H}] [expr {[ax 0] + $M3_R}] [expr {[ay 1] + $M3_H}]

# the fourth differentiator's loads (vdiff4, vdum4 to vss)
set cinunit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $CIN4 l $CIN4]
load $TOP
set CI_M3L [expr {-($CIN4/2.0 + 0.93)}]
set CI_M3R [expr {$CIN4/2.0 + 0.93}]
set CI_M4L [expr {-($CIN4/2.0 + 0.535)}]
set CI_M4R [expr {$CIN4/2.0 - 0.925}]
set xs [expr {[ax 5] + $M3_R + 1.6 - $CI_M3L}]
set ys [ay 1]
foreach {name net} {xcin4 vdiff4 xcdum4 vdum4} {
    box values [I $xs] [I $ys] [I $xs] [I $ys]
    getcell $cinunit child 0 0
    identify $name
    # bottom plate joined to the right dummy column (vss)
    set h [expr {$CIN4 / 2.0 + 0.2}]
    rect metal3 [expr {$xs + $CI_M3L - 1.7}] [expr {$ys - $h}] [expr {$xs + $CI_M3L + 0.1}] [expr {$ys + $h}]
    # top plate down to the differentiator row
    set tx [expr {($xs + $CI_M4L + $xs + $CI_M4R) / 2.0}]
    set ty [tap scd U $net $tx]
    via3 $tx $ty
    rect metal4 [expr {$tx - 0.2}] $ty [expr {$tx + 0.2}] $ys
    set xs [expr {$xs + ($CI_M3R - $CI_M3L) + 1.6}]
}
set CAPRIGHT [expr {$xs - $CI_M3L}]

# spine: global nets on metal3 columns, ports labelled
set PORTS {venv vref
 sa1 sa1_b sb1 sb1_b sc1 sc1_b lat1 rst1
 sa2 sa2_b sb2 sb2_b sc2 sc2_b lat2 rst2
 sa3 sa3_b sb3 sb3_b sc3 sc3_b lat3 rst3
 sa4 sa4_b sb4 sb4_b sc4 sc4_b
 tp1_0 tp1_1 tp1_2 tp1_3 tp1_4 tn1_0 tn1_1 tn1_2 tn1_3 tn1_4
 tp2_0 tp2_1 tp2_2 tp2_3 tp2_4 tn2_0 tn2_1 tn2_2 tn2_3 tn2_4
 tp3_0 tp3_1 tp3_2 tp3_3 tp3_4 tn3_0 tn3_1 tn3_2 tn3_3 tn3_4
 half dec1 dec2 dec3 vdd vss}
set YBOT [expr {$R(comp3b,bot) - 4.0}]
# vref, vdd, venv and vss first: vref and vss rise into the decoupling block above; venv runs between
# the two supplies, away from the switch drives
set SPORDER [list vref vdd venv vss]
foreach net $PORTS { if {[lsearch $SPORDER $net] < 0} { lappend SPORDER $net } }
set x [expr {$SPINEX + 1.0}]
foreach net $SPORDER {
    if {$net eq "vdd" || $net eq "vss"} { set w 1.2 } else { set w 0.3 }
    set x [expr {$x + $w / 2.0}]
    set ytop $YBOT
    foreach row $rowsorder {
        foreach bank {U L} {
            if {[info exists R($row,$bank,$net)]} {
                set yy [tap $row $bank $net $x]
                if {$yy > $ytop} { set ytop $yy }
            }
        }
    }
    set SPX($net) $x
    set SPTOP($net) $ytop
    set x [expr {$x + $w / 2.0 + 0.6}]
}
set SPINEEND $x

# vref decoupling: 2 x 2 units, top plates vref, bottom plates vss
set refunit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $CREF l $CREF]
load $TOP
set CR_M3L [expr {-($CREF/2.0 + 0.93)}]
set CR_M3R [expr {$CREF/2.0 + 0.93}]
set CR_M3H [expr {$CREF/2.0 + 0.2}]
set CR_M4L [expr {-($CREF/2.0 + 0.535)}]
set CR_M4R [expr {$CREF/2.0 - 0.925}]
set CR_M4H [expr {$CREF/2.0 - 0.195}]
set CRPX [expr {$CR_M3R - $CR_M3L + 1.0}]
set CRPY [expr {2 * $CR_M3H + 1.0}]
set x0 [expr {max($SPINEX, $CAPRIGHT + 3.0) - $CR_M3L}]
set y0 [expr {$YSCDTOP + 8.0 + $CR_M3H}]
for {set i 0} {$i < 2} {incr i} {
    for {set j 0} {$j < 2} {incr j} {
        set X [expr {$x0 + $i * $CRPX}]; set Y [expr {$y0 + $j * $CRPY}]
        box values [I $X] [I $Y] [I $X] [I $Y]
        getcell $refunit child 0 0
        identify xcref_${i}_$j
    }
    # top plates of a column joined, with a via4 between them to the metal5 strap
    set X [expr {$x0 + $i * $CRPX}]
    set xm [expr {$X + ($CR_M4L + $CR_M4R) / 2.0}]
    rect metal4 [expr {$xm - 1.0}] [expr {$y0 + $CR_M4H - 0.2}] [expr {$xm + 1.0}] [expr {$y0 + $CRPY - $CR_M4H + 0.2}]
    via4 $xm [expr {$y0 + $CRPY / 2.0}]
}
# the four bottom plates in one piece of metal3
rect metal3 [expr {$x0 + $CR_M3L}] [expr {$y0 - $CR_M3H}] [expr {$x0 + $CRPX + $CR_M3R}] [expr {$y0 + $CRPY + $CR_M3H}]
set xm0 [expr {$x0 + ($CR_M4L + $CR_M4R) / 2.0}]
rect metal5 [expr {$xm0 - 0.9}] [expr {$y0 + $CRPY / 2.0 - 0.9}] [expr {$xm0 + $CRPX + 0.9}] [expr {$y0 + $CRPY / 2.0 + 0.9}]
# vref: its column ends under the block; metal4 from there into the lower left unit's top plate
set xv $SPX(vref)
set yv [expr {$y0 - $CR_M3H - 1.5}]
if {$xv < $x0 + $CR_M4L + 0.5 || $xv > $x0 + $CR_M4R - 0.5} { error "vref column not under the decoupling block" }
m3col vref $xv $SPTOP(vref) $yv
via3 $xv $yv
rect metal4 [expr {$xv - 0.3}] $yv [expr {$xv + 0.3}] $y0
# vss: its column rises into the bottom plates; the array's dummies join it on metal2
set xs $SPX(vss)
if {$xs < $x0 + $CR_M3L + 0.5 || $xs > $x0 + $CR_M3R - 0.5} { error "vss column not under the decoupling block" }
if {abs($xs - $xv) < 2.0} { error "vss and vref columns too close" }
rect metal2 [expr {[ax 0] - 0.2}] [expr {$YVS - 0.15}] [expr {$xs + 0.6}] [expr {$YVS + 0.15}]
via2 $xs $YVS
set SPTOP(vss) [expr {$y0 - $CR_M3H + 0.5}]

# spine columns and labels
foreach net $SPORDER {
    if {$net eq "vdd" || $net eq "vss"} { set w 1.2 } else { set w 0.3 }
    if {$net ne "vref"} {
        m3col $net $SPX($net) $YBOT $SPTOP($net) $w
    } else {
        m3col $net $SPX($net) $YBOT [expr {$SPTOP($net) - 0.01}] $w
    }
    set x $SPX($net)
    box values [I [expr {$x - 0.15}]] [I $YBOT] [I [expr {$x + 0.15}]] [I [expr {$YBOT + 1.0}]]
    label $net center metal3
    port make
}

# tracks last (their spans include every tap)
foreach r $rowsorder { tracks_draw $r }

# write
select top cell
expand
file mkdir build/layout
gds write build/layout/$TOP.gds
puts "jiaskdiff_core: wrote build/layout/$TOP.gds"
quit -noprompt
