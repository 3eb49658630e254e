# tatsi_out: the drawn output stage of TATSI, Magic Tcl with the kit's device generators.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tatsi_out.tcl
# writes build/layout/tatsi_out.gds. Coordinates in um, origin at the lower left.
#
# Floor, bottom to top: switch row (SD, SO, park, ELEC ground), C1 | C2 in mirror image, the
# cascode array, the mirror array, the VBP and VCASC MIM. Every device is a generated cell
# with its own guard ring (n-tap in an n-well for PMOS, p-tap for NMOS); the rings of an array
# abut and merge. Wiring: m1 vertical (device stripes, gates), m2 horizontal tracks, m3
# vertical between rows, m4 on the MIM plates. No m1 or m2 under C1 and C2.

file mkdir build/layout
cd build/layout
set out .
snap internal
drc off
load tatsi_out -silent

# geometry helpers
proc um {v} { return "${v}um" }
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc hbar {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc vbar {layer x y1 y2 w} { rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }
proc v1 {x y} { box [um [expr {$x-0.13}]] [um [expr {$y-0.13}]] [um [expr {$x+0.13}]] [um [expr {$y+0.13}]]; sky130::via1_draw }
proc v2 {x y} { box [um [expr {$x-0.14}]] [um [expr {$y-0.14}]] [um [expr {$x+0.14}]] [um [expr {$y+0.14}]]; sky130::via2_draw }
proc v3 {x y} { box [um [expr {$x-0.16}]] [um [expr {$y-0.16}]] [um [expr {$x+0.16}]] [um [expr {$y+0.16}]]; sky130::via3_draw }
# ring tie: li to m1 over a ring's side strip, m1 carried to a track at y
proc mcon_strip {x y1 y2} { box [um [expr {$x-0.085}]] [um $y1] [um [expr {$x+0.085}]] [um $y2]; sky130::mcon_draw vert }

# a generated device cell, and its terminals read back from the cell (viali and tap contacts)
array set G {}
proc gen {kind args} {
    global G out
    set c [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$args]
    if {![info exists G($c,sx)]} {
        writeall force $c
        set f [open $c.mag]
        set layer ""
        set vi {}
        set tap {}
        foreach line [split [read $f] "\n"] {
            if {[regexp {^<< (\S+) >>} $line -> layer]} continue
            if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c2 d]} {
                if {$layer eq "viali"} { lappend vi [list $a $b $c2 $d] }
                if {[string match *subdiffcont $layer]} { lappend tap [list $a $b $c2 $d] }
            }
        }
        close $f
        set G($c,s0) 1e9; set G($c,s1) -1e9; set G($c,g0) 1e9; set G($c,g1) -1e9
        foreach r $vi {
            lassign $r a b c2 d
            if {$a == -$c2} {
                set G($c,g0) [expr {min($G($c,g0), $b/200.0 - 0.03)}]
                set G($c,g1) [expr {max($G($c,g1), $d/200.0 + 0.03)}]
                set G($c,gw) [expr {$c2/200.0 + 0.06}]
            }
            if {$c2 < 0} {
                set G($c,sx) [expr {($a+$c2)/400.0}]
                set G($c,s0) [expr {min($G($c,s0), $b/200.0 - 0.06)}]
                set G($c,s1) [expr {max($G($c,s1), $d/200.0 + 0.06)}]
            }
        }
        foreach r $tap {
            lassign $r a b c2 d
            if {$c2 < 0 && ($d - $b) > ($c2 - $a)} { set G($c,rx) [expr {-($a+$c2)/400.0}]; set G($c,r0) [expr {$b/200.0}]; set G($c,r1) [expr {$d/200.0}] }
        }
    }
    return $c
}
proc place {c name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $c child 0 0
    identify $name
}

# the parts (sizes as in xschem/tatsi_out.sch)
set pm  [gen pfet_g5v0d10v5 w 20 l 4 nf 1 guard 1 botc 0]
set pc  [gen pfet_g5v0d10v5 w 10 l 1 nf 1 guard 1 botc 0]
set ps  [gen pfet_g5v0d10v5 w 20 l 0.5 nf 1 guard 1 botc 0]
set ps0 [gen pfet_g5v0d10v5 w 2 l 0.5 nf 1 guard 1 botc 0]
set pb  [gen pfet_g5v0d10v5 w 1 l 4 nf 1 guard 1 botc 0]
set pso [gen pfet_g5v0d10v5 w 8 l 0.5 nf 1 guard 1 botc 0]
set nsd [gen nfet_g5v0d10v5 w 20 l 0.5 nf 1 guard 1 botc 0]
set nso [gen nfet_g5v0d10v5 w 8 l 0.5 nf 1 guard 1 botc 0]
set npk [gen nfet_g5v0d10v5 w 1 l 0.5 nf 1 guard 1 botc 0]
set cb  [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 28.7 l 28.7 nx 3 ny 2]
set cvb [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 28.7 l 28.7 nx 3 ny 2]
set cvc [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 28.7 l 28.7 nx 3 ny 2]

# a terminal of an instance at (x,y): S or D stripe x, its y span; gate pad; ring side x
proc tx {c x t} { global G; if {$t eq "S"} { return [expr {$x + $G($c,sx)}] } else { return [expr {$x - $G($c,sx)}] } }

# stripe of terminal t carried down on m1 to a track at yt, with a via1 there
proc sd_down {c x y t yt} {
    global G
    set xs [tx $c $x $t]
    vbar m1 $xs $yt [expr {$y + $G($c,s0) + 0.1}] 0.23
    v1 $xs $yt
}
# gate pad carried up on m1 to a track at yt, with a via1 there
proc g_up {c x y yt} {
    global G
    set w [expr {min(2*$G($c,gw), 0.5)}]
    vbar m1 $x [expr {$y + $G($c,g0)}] [expr {$yt + 0.18}] $w
    v1 $x $yt
}
# both side strips of a ring tied on m1 down to a track at yt
proc ring_down {c x y yt} {
    global G
    foreach s {-1 1} {
        set xr [expr {$x + $s*$G($c,rx)}]
        mcon_strip $xr [expr {$y + $G($c,r0) + 0.1}] [expr {$y + $G($c,r1) - 0.1}]
        vbar m1 $xr $yt [expr {$y + $G($c,r0) + 0.2}] 0.23
        v1 $xr $yt
    }
}

# floor
set xc 110.0            ;# centre line: mirror and cascode arrays, ELEC
set gap 6.0             ;# between C1 and C2
set ycap 72.0           ;# centre of C1 and C2
set ysw 19.5            ;# switch row
set ycas 125.0          ;# cascode array
set ymir 160.0          ;# mirror array
set ybias 204.2         ;# VBP and VCASC MIM
set tw 0.5              ;# m2 track width

# switch row tracks (below the row) and gate tracks (above it)
set tVSS 1.5; set tVCC 2.7; set tEL 3.9; set tB 5.1; set tA 6.3
set gDS 33.0; set gDSB 34.2; set gIDLE 35.4
# cascode row tracks (below it)
set cVCC 105.6; set cQ0 106.8; set cQ1 108.0; set cQ2 109.2; set cA1 110.4; set cA2 111.6; set cIIN 112.8
# mirror row tracks (below it, above the cascode row's gate line)
set mST 138.6; set mVSS 139.8; set mVCC 141.0; set mP0 142.2; set mP1 143.4; set mP2 144.6

# mirror array: D ABABABABAB R BABABABABA D, one gate line, one source rail (mVCC)
set order [split "DABABABABABRBABABABABAD" ""]
set pitch [expr {2*$G($pm,rx)}]
set n [llength $order]
set x0m [expr {$xc - ($n-1)/2.0*$pitch}]
set i 0
foreach u $order {
    set x [expr {$x0m + $i*$pitch}]
    place $pm mp_$i $x $ymir
    sd_down $pm $x $ymir S $mVCC
    switch $u {
        D { sd_down $pm $x $ymir D $mVCC }
        A { sd_down $pm $x $ymir D $mP1 }
        B { sd_down $pm $x $ymir D $mP2 }
        R { sd_down $pm $x $ymir D $mP0 }
    }
    incr i
}
# shared ring strips: every side strip tied to VCC, below the gate line
for {set i 0} {$i <= $n} {incr i} {
    set xr [expr {$x0m - $pitch/2.0 + $i*$pitch}]
    mcon_strip $xr [expr {$ymir + $G($pm,r0) + 0.1}] [expr {$ymir + $G($pm,g0) - 0.4}]
    vbar m1 $xr $mVCC [expr {$ymir + $G($pm,r0) + 0.2}] 0.23
    v1 $xr $mVCC
}
set xmL [expr {$x0m - $pitch/2.0}]
set xmR [expr {$x0m + ($n-0.5)*$pitch}]
# gate line VBP over all pads
hbar m1 [expr {$x0m - $G($pm,gw)}] [expr {$xmR - $pitch/2.0 + $G($pm,gw)}] [expr {$ymir + ($G($pm,g0)+$G($pm,g1))/2.0}] [expr {$G($pm,g1)-$G($pm,g0)}]
set yvbp [expr {$ymir + ($G($pm,g0)+$G($pm,g1))/2.0}]

# cascode array: the same order, one gate line (VCASC)
set pitchc [expr {2*$G($pc,rx)}]
set x0c [expr {$xc - ($n-1)/2.0*$pitchc}]
set i 0
foreach u $order {
    set x [expr {$x0c + $i*$pitchc}]
    place $pc mc_$i $x $ycas
    switch $u {
        D { sd_down $pc $x $ycas S $cVCC; sd_down $pc $x $ycas D $cVCC }
        A { sd_down $pc $x $ycas S $cQ1; sd_down $pc $x $ycas D $cA1 }
        B { sd_down $pc $x $ycas S $cQ2; sd_down $pc $x $ycas D $cA2 }
        R { sd_down $pc $x $ycas S $cQ0; sd_down $pc $x $ycas D $cIIN }
    }
    incr i
}
for {set i 0} {$i <= $n} {incr i} {
    set xr [expr {$x0c - $pitchc/2.0 + $i*$pitchc}]
    mcon_strip $xr [expr {$ycas + $G($pc,r0) + 0.1}] [expr {$ycas + $G($pc,g0) - 0.4}]
    vbar m1 $xr $cVCC [expr {$ycas + $G($pc,r0) + 0.2}] 0.23
    v1 $xr $cVCC
}
set xcL [expr {$x0c - $pitchc/2.0}]
set xcR [expr {$x0c + ($n-0.5)*$pitchc}]
set yvcs [expr {$ycas + ($G($pc,g0)+$G($pc,g1))/2.0}]
hbar m1 [expr {$x0c - $G($pc,gw)}] [expr {$xcR - $pitchc/2.0 + $G($pc,gw)}] $yvcs [expr {$G($pc,g1)-$G($pc,g0)}]

# series switches beside the cascode array: MS1 left, MS2 right (mirror image); MS0 left of
# MS1, MB right of MS2. Their P side comes down from the mirror's tracks on m3 to cP.
set cP 104.4
set xs1 [expr {$xcL - 6.0}]
set xs2 [expr {$xcR + 6.0}]
set xs0 [expr {$xs1 - 7.0}]
set xmb [expr {$xs2 + 7.0}]
place $ps ms1 $xs1 $ycas
place $ps ms2 $xs2 $ycas
place $ps0 ms0 $xs0 $ycas
foreach {c x yP tQ g s} [list $ps $xs1 $mP1 $cQ1 $mST -1  $ps $xs2 $mP2 $cQ2 $mST 1  $ps0 $xs0 $mP0 $cQ0 $mVSS -1] {
    set tin  [expr {$s < 0 ? "D" : "S"}]
    set tout [expr {$s < 0 ? "S" : "D"}]
    sd_down $c $x $ycas $tin $tQ
    sd_down $c $x $ycas $tout $cP
    set xm [expr {$x + $s*2.5}]
    hbar m2 [tx $c $x $tout] $xm $cP $tw
    vbar m3 $xm $cP $yP 0.4
    v2 $xm $cP
    v2 $xm $yP
    ring_down $c $x $ycas $cVCC
    g_up $c $x $ycas $g
}
set ymb [expr {$yvcs - ($G($pb,g0)+$G($pb,g1))/2.0}]
place $pb mb $xmb $ymb
sd_down $pb $xmb $ymb S $cVCC
ring_down $pb $xmb $ymb $cVCC
# MB: drain joined to its gate pad (diode); the pad on m1 up to mVCS, as the array's gate line
set mVCS 137.4
set xd [tx $pb $xmb D]
rect m1 [expr {$xmb + $G($pb,gw) - 0.3}] [expr {$ymb + $G($pb,s1) - 0.2}] [expr {$xd + 0.115}] [expr {$ymb + $G($pb,g1)}]
g_up $pb $xmb $ymb $mVCS
set xvcs [expr {$xcR - $pitchc/2.0}]
vbar m1 $xvcs [expr {$yvcs - 0.115}] [expr {$mVCS + 0.18}] 0.3
hbar m1 [expr {$xvcs - 0.3}] $xvcs $yvcs [expr {$G($pc,g1)-$G($pc,g0)}]
v1 $xvcs $mVCS
hbar m2 $xvcs $xmb $mVCS $tw

# C1 and C2, mirror image about the centre line; plates read back from the generated cell
proc capinfo {c} {
    global out
    writeall force $c
    set f [open $c.mag]
    set layer ""
    set mims {}
    set m4 {}
    foreach line [split [read $f] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c2 d]} {
            if {$layer eq "mimcapcontact"} { lappend mims [expr {($a+$c2)/400.0}] }
            if {$layer eq "metal4"} { lappend m4 [list $a $b $c2 $d] }
        }
    }
    close $f
    set top -1e9
    foreach r $m4 { set top [expr {max($top, [lindex $r 3]/200.0)}] }
    set tops [lsort -real -unique $mims]
    set bots {}
    foreach r $m4 {
        lassign $r a b c2 d
        set xm [expr {($a+$c2)/400.0}]
        if {$d/200.0 == $top && ($c2-$a) < 120 && [lsearch -real $tops $xm] < 0} { lappend bots $xm }
    }
    return [list $tops [lsort -real -unique $bots] $top]
}
lassign [capinfo $cb] ctops cbots chalf
set xc1 [expr {$xc - $gap/2.0 - 47.04}]
set xc2 [expr {$xc + $gap/2.0 + 47.04}]
box [um $xc1] [um $ycap] [um $xc1] [um $ycap]
getcell $cb child 0 0
identify c1
box [um $xc2] [um $ycap] [um $xc2] [um $ycap]
getcell $cb h child 0 0
identify c2
# Ak bar above each array (top-plate stubs carried up), Bk bar below it (bottom-plate stubs down)
set yA [expr {$ycap + $chalf + 0.95}]
set yB [expr {$ycap - $chalf - 0.95}]
foreach {xk s} [list $xc1 1 $xc2 -1] {
    set xs {}
    foreach t $ctops {
        set x [expr {$xk + $s*$t}]
        lappend xs $x
        vbar m4 $x [expr {$ycap + $chalf - 0.1}] [expr {$yA + 0.25}] 0.52
    }
    hbar m4 [expr {min(0,0) + [tcl::mathfunc::min {*}$xs] - 0.26}] [expr {[tcl::mathfunc::max {*}$xs] + 0.26}] $yA 0.5
    set xs {}
    foreach t $cbots {
        set x [expr {$xk + $s*$t}]
        lappend xs $x
        vbar m4 $x [expr {$yB - 0.25}] [expr {$ycap - $chalf + 0.1}] 0.52
    }
    hbar m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.26}] [expr {[tcl::mathfunc::max {*}$xs] + 0.26}] $yB 0.5
}
set xAl [expr {$xc1 + [lindex $ctops 0]}]
set xAr [expr {$xc2 - [lindex $ctops 0]}]

# Ak from the cascode's track to the bar (m3 then via3), and down the outer side to the switches
set xA1 8.0
set xA2 [expr {2*$xc - $xA1}]
foreach {xa ta xbar} [list $xA1 $cA1 $xAl $xA2 $cA2 $xAr] {
    vbar m3 $xbar [expr {$yA - 0.2}] $ta 0.4
    v3 $xbar $yA
    v2 $xbar $ta
    vbar m3 $xa 6.3 $ta 0.4
    v2 $xa $ta
    v2 $xa 6.3
}
hbar m2 $xA1 [expr {$xcR}] $cA1 $tw
hbar m2 $xcL $xA2 $cA2 $tw
# Bk bar down to its switch track near the centre
set xB1 [expr {$xc - $gap/2.0 - 8.0}]
set xB2 [expr {$xc + $gap/2.0 + 8.0}]
foreach xb [list $xB1 $xB2] {
    vbar m3 $xb $tB $yB 0.4
    v3 $xb $yB
    v2 $xb $tB
}

# switch row: MGND on the centre line; per half, from the centre out: SOn, SOp, SDn, SDp, park
place $nso mgnd $xc $ysw
sd_down $nso $xc $ysw S $tVSS
sd_down $nso $xc $ysw D $tEL
ring_down $nso $xc $ysw $tVSS
g_up $nso $xc $ysw $gIDLE
foreach s {-1 1} k {1 2} {
    set tin  [expr {$s < 0 ? "D" : "S"}]
    set tout [expr {$s < 0 ? "S" : "D"}]
    foreach {c dx tI tO g r} [list \
        $nso 7  $tEL $tB $gDSB $tVSS \
        $pso 14 $tB $tEL $gDS $tVCC \
        $nsd 21 $tB $tA $gDS $tVSS \
        $ps  28 $tA $tB $gDSB $tVCC \
        $npk 35 $tB $tVSS $gIDLE $tVSS] {
        set x [expr {$xc + $s*$dx}]
        place $c sw${k}_$dx $x $ysw
        sd_down $c $x $ysw $tin $tI
        sd_down $c $x $ysw $tout $tO
        ring_down $c $x $ysw $r
        g_up $c $x $ysw $g
    }
}
# switch tracks
hbar m2 3.0 [expr {2*$xc - 3.0}] $tVSS $tw
hbar m2 3.0 [expr {2*$xc - 3.0}] $tVCC $tw
hbar m2 [expr {$xc - 16}] [expr {$xc + 16}] $tEL $tw
hbar m2 $xA1 [expr {$xc - 5}] $tA $tw
hbar m2 [expr {$xc + 5}] $xA2 $tA $tw
hbar m2 [expr {$xc - 37}] [expr {$xc - 5}] $tB $tw
hbar m2 [expr {$xc + 5}] [expr {$xc + 37}] $tB $tw
hbar m2 3.0 [expr {$xc - 5}] $gDS $tw
hbar m2 3.0 [expr {$xc - 5}] $gDSB $tw
hbar m2 [expr {$xc + 5}] [expr {2*$xc - 3.0}] $gDS $tw
hbar m2 [expr {$xc + 5}] [expr {2*$xc - 3.0}] $gDSB $tw
hbar m2 3.0 [expr {2*$xc - 3.0}] $gIDLE $tw

# cascode and mirror tracks
hbar m2 [expr {$xs0 - 2}] [expr {2*$xc - 3.0}] $cVCC $tw
hbar m2 [expr {$xs0 - 2.6}] $xc $cQ0 $tw
hbar m2 [expr {$xs1 - 2.6}] $xcR $cQ1 $tw
hbar m2 $xcL [expr {$xs2 + 2.6}] $cQ2 $tw
hbar m2 [expr {$xc - 4.5}] [expr {$xc + 1.5}] $cIIN $tw
hbar m2 [expr {$xs0 - 2.6}] [expr {$xs0 + 0.6}] $cP $tw
hbar m2 [expr {$xs1 - 2.6}] [expr {$xs1 + 0.6}] $cP $tw
hbar m2 [expr {$xs2 - 0.6}] [expr {$xs2 + 2.6}] $cP $tw
hbar m2 3.0 [expr {$xs1 + 0.5}] $mST $tw
hbar m2 [expr {$xs2 - 0.5}] [expr {2*$xc - 3.0}] $mST $tw
hbar m2 3.0 [expr {$xs0 + 0.5}] $mVSS $tw
set xmtL [expr {min($xmL, $xs0 - 3.0) - 0.5}]
set xmtR [expr {max($xmR, $xs2 + 3.0) + 0.5}]
hbar m2 $xmtL [expr {2*$xc - 3.0}] $mVCC $tw
hbar m2 $xmtL [expr {$xc + 3}] $mP0 $tw
hbar m2 $xmtL $xmR $mP1 $tw
hbar m2 $xmL $xmtR $mP2 $tw

lassign [capinfo $cvb] btops bbots vhalf
lassign [capinfo $cvc] ctops2 cbots2 vhalf2
set xv1 [expr {$xc - 3.0 - 47.04}]
set xv2 [expr {$xc + 3.0 + 47.04}]
box [um $xv1] [um $ybias] [um $xv1] [um $ybias]
getcell $cvb child 0 0
identify cbp
box [um $xv2] [um $ybias] [um $xv2] [um $ybias]
getcell $cvc h child 0 0
identify ccs
set yT [expr {$ybias - $vhalf - 1.9}]
set yV [expr {$ybias + $vhalf + 0.95}]
# VBP (IIN) and VCASC (IBC) lines on m3 at the centre, up to their MIM
set xiin [expr {$xc - 4.0}]
set xibc [expr {$xc + 4.0}]
vbar m3 $xiin $cIIN $yT 0.4
v2 $xiin $cIIN
v1 $xiin $yvbp
v2 $xiin $yvbp
vbar m3 $xibc $yvcs $yT 0.4
v1 $xibc $yvcs
v2 $xibc $yvcs
foreach {xk s xl vtops vbots} [list $xv1 1 $xiin $btops $bbots $xv2 -1 $xibc $ctops2 $cbots2] {
    set xs [list $xl]
    foreach t $vtops {
        set x [expr {$xk + $s*$t}]
        lappend xs $x
        vbar m4 $x [expr {$yT - 0.25}] [expr {$ybias - $vhalf + 0.6}] 0.52
    }
    hbar m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.26}] [expr {[tcl::mathfunc::max {*}$xs] + 0.26}] $yT 0.5
    v3 $xl $yT
    set xs {}
    foreach t $vbots {
        set x [expr {$xk + $s*$t}]
        lappend xs $x
        vbar m4 $x [expr {$ybias + $vhalf - 0.1}] [expr {$yV + 0.25}] 0.52
    }
    hbar m4 [expr {min(3.0, [tcl::mathfunc::min {*}$xs]) - 0.26}] [expr {max(2*$xc - 3.0, [tcl::mathfunc::max {*}$xs]) + 0.26}] $yV 0.5
}

# VCC spine (right edge, m3) and VSS spine (left edge, m3)
set xVCC [expr {2*$xc - 3.0}]
vbar m3 $xVCC $tVCC $yV 0.6
foreach y [list $tVCC $cVCC $mVCC] { v2 $xVCC $y }
v3 $xVCC $yV
vbar m3 3.0 $tVSS $mVSS 0.6
foreach y [list $tVSS $mVSS] { v2 3.0 $y }

# ports, labelled on metal in the top cell, in the schematic's order
proc pin {name idx layer x y} {
    box [um [expr {$x-0.1}]] [um [expr {$y-0.1}]] [um [expr {$x+0.1}]] [um [expr {$y+0.1}]]
    label $name c $layer
    port make $idx
}
pin VCC 1 m3 $xVCC [expr {$yV - 2}]
pin VSS 2 m3 3.0 [expr {$tVSS + 3}]
pin IIN 3 m3 $xiin [expr {$ycas + 20}]
pin IBC 4 m3 $xibc [expr {$ycas + 20}]
hbar m2 1.0 2.2 $mP2 $tw
pin ST1 5 m2 1.6 $mP2
pin ST1B 6 m2 4.0 $mST
pin DS1 7 m2 4.0 $gDS
pin DS1B 8 m2 4.0 $gDSB
hbar m2 [expr {2*$xc - 2.2}] [expr {2*$xc - 1.0}] $mP2 $tw
pin ST2 9 m2 [expr {2*$xc - 1.6}] $mP2
pin ST2B 10 m2 [expr {2*$xc - 4.0}] $mST
pin DS2 11 m2 [expr {2*$xc - 4.0}] $gDS
pin DS2B 12 m2 [expr {2*$xc - 4.0}] $gDSB
pin IDLE 13 m2 $xc $gIDLE
pin ELEC 14 m2 $xc $tEL

select top cell
gds write tatsi_out.gds
puts "tatsi_out: [box values] (internal units)"
quit -noprompt
