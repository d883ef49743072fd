# Comparator bank: preamplifiers and latches from the kit's transistor generators,
# thirteen cells in one row, wired with explicit geometry.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bank.tcl

# device sizes, w l (um) and fingers, as in cells/*.spice
set size(pre_in)      {2 0.45 2}    ;# XMin_p, XMin_n: two units each, w=8
set size(pre_dummy)   {2 0.45 1}    ;# input pair end dummies, all on vss
set size(pre_tail)    {2 0.15 1}    ;# XMtail1
set size(pre_stack)   {4 0.15 1}    ;# XMtail2 over XMenable
set size(pre_rst)     {1.5 0.15 1}  ;# XMrst_p, XMrst_n
set size(pre_mode)    {0.42 0.15 1} ;# XMmode_p, XMmode_n
set size(lat_in)      {1.75 0.2 2}  ;# XMin_p, XMin_n: two units each, w=7
set size(lat_in_d)    {1.64 0.2 2}  ;# the same in the dummies, win=6.56
set size(lat_tail)    {2 0.15 3}    ;# XMtail, two halves, w=12
set size(lat_cp)      {1 0.35 2 lvt} ;# XMcp_n, XMcp_p, low threshold, w=2
set size(lat_cn)      {1.5 0.15 1 lvt} ;# XMcn_n, XMcn_p, low threshold
set size(lat_reset)   {0.5 0.15 1}  ;# XMrx_*, XMrr_*
set size(lat_ck_p)    {2 0.15 1}    ;# XMck_p
set size(lat_ck_n)    {1 0.15 1}    ;# XMck_n
set size(lat_inv_p)   {0.42 0.15 1} ;# XMrinv_*p
set size(lat_inv_n)   {1 0.15 1}    ;# XMrinv_*n
set size(lat_set_p)   {1.5 0.15 1}  ;# XMset_p, XMreset_p
set size(lat_set_n)   {1 0.15 1}    ;# XMset_n, XMreset_n
set size(lat_keep)    {0.42 0.15 1} ;# XMkeep_*
set size(drv_ck_p)    {2 0.15 2}    ;# XMck_p, w=4
set size(drv_ck_n)    {2 0.15 1}    ;# XMck_n
set size(drv_pg_p)    {1.5 0.15 2}  ;# XMpg_p, w=3
set size(drv_pg_n)    {2 0.15 1}    ;# XMpg_n
set size(drv_pd_p)    {3 0.15 6}    ;# XMpd_p, w=18
set size(drv_pd_n)    {2 0.15 3}    ;# XMpd_n, w=6
set size(drv_ld_p)    {4 0.15 3}    ;# XMld_p, w=12
set size(drv_ld_n)    {2 0.15 3}    ;# XMld_n, w=6

# geometry in um, on the 5 nm grid
units internal
snap internal
drc off
proc u {x} {expr {int(round($x * 200.0))}}
proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}
proc pad {layer x y w h} {rect $layer [expr {$x-$w/2.}] [expr {$y-$h/2.}] [expr {$x+$w/2.}] [expr {$y+$h/2.}]}
proc hw {layer y x1 x2 {w 0.26}} {rect $layer $x1 [expr {$y-$w/2.}] $x2 [expr {$y+$w/2.}]}
proc vw {layer x y1 y2 {w 0.26}} {rect $layer [expr {$x-$w/2.}] $y1 [expr {$x+$w/2.}] $y2}

# via1: m1 runs vertically (v) or horizontally (h) through it
proc via1 {x y {m1 v}} {
    if {$m1 eq "v"} {pad m1 $x $y 0.26 0.32; pad m2 $x $y 0.32 0.26} else {pad m1 $x $y 0.32 0.26; pad m2 $x $y 0.26 0.32}
    pad via1 $x $y 0.26 0.26
}
proc via2 {x y} {pad m2 $x $y 0.37 0.37; pad m3 $x $y 0.33 0.33; pad via2 $x $y 0.28 0.28}
proc via3 {x y} {pad m3 $x $y 0.38 0.38; pad m4 $x $y 0.33 0.33; pad via3 $x $y 0.32 0.32}
proc mcon {x y} {pad li $x $y 0.35 0.17; pad m1 $x $y 0.23 0.29; pad mcon $x $y 0.17 0.17}

# kit transistor, guard ring centre line lower left at x y, flipped left to right if asked
# The dict gives the diffusion columns, fingers, poly contact rows (yb yt) and strip ends
# (sb st). Instance names must be unique over all cells, because gencell edits an
# existing instance of the same name instead of adding one.
proc dev {name type key x y {flip 0} args} {
    lassign $::size($key) w l nf flavor
    set model ${type}fet_01v8[expr {$flavor eq "" ? "" : "_$flavor"}]
    box values [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf {*}$args
    if {$flip} {select cell $name; sideways; select clear}
    lassign [instance list abutment $name] x1 y1 x2 y2
    foreach v {x1 y1 x2 y2} {set $v [expr {[set $v] / 200.0}]}
    # the outer columns sit 0.57 um inside the ring
    set pitch [expr {($x2 - $x1 - 1.14) / $nf}]
    set cols {}
    set fingers {}
    for {set i 0} {$i <= $nf} {incr i} {
        set c [expr {$flip ? $x2 - 0.57 - $i * $pitch : $x1 + 0.57 + $i * $pitch}]
        lappend cols $c
        if {$i < $nf} {lappend fingers [expr {$flip ? $c - $pitch / 2. : $c + $pitch / 2.}]}
    }
    set yc [expr {($y1 + $y2) / 2.}]
    lassign [padrows $name] pb pt
    return [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 cols $cols fingers $fingers \
        yb [expr {$yc + $pb}] yt [expr {$yc + $pt}] sb [expr {$yc - $w / 2.}] st [expr {$yc + $w / 2.}] yc $yc]
}

proc col {d i} {lindex [dict get $d cols] $i}
proc fin {d i} {lindex [dict get $d fingers] $i}
proc g {d k} {dict get $d $k}

# strip of column c up or down to a track at y, tapping the guard ring if asked
proc up {d c y {tap 0}} {
    vw m1 [col $d $c] [g $d st] $y 0.23; via1 [col $d $c] $y
    if {$tap} {mcon [col $d $c] [g $d y2]}
}
proc down {d c y {tap 0}} {
    vw m1 [col $d $c] $y [g $d sb] 0.23; via1 [col $d $c] $y
    if {$tap} {mcon [col $d $c] [g $d y1]}
}

# poly contact rows of a placed device, in its own frame
proc padrows {name} {
    set c [instance list celldef $name]
    pushstack $c
    select top cell
    select area polycont
    lassign [select bbox] x1 y1 x2 y2
    select clear
    popstack
    return [list [expr {$y1 / 200.0 + 0.085}] [expr {$y2 / 200.0 - 0.085}]]
}

# Variant a puts inp on the outer quad units, variant b on the inner ones. The bank
# alternates them, so every preamplifier output sees one unit of each kind. Variant d is
# variant a with the dummies' narrower units.
proc latch {v} {
    cellname create latch_$v
    load latch_$v
    lassign {-6.6 -8.6 -7.6} ya yb x3
    set c1 -11.8
    lassign {-12.35 -13.35 -13.85} hv hq hk
    lassign {-17.2 -17.66 -18.12} t1 t2 t3
    lassign {-22.5 -23.0 -23.55} b1 b2 b3
    lassign {-27.1 -27.6 -24.1 -24.6} k1 k2 k3 k4
    set bottom -29.1
    set yr [expr {$bottom + 0.3}]

    # Internal nodes run in minimum-width metal 2, which widens the gaps between the
    # interleaved bars and cuts the coupling from xn and xp to top and to each other.
    set wn 0.14

    # mcon onto a bare li column
    set tap {{x y} {pad li $x $y 0.17 0.35; pad mcon $x $y 0.17 0.17; pad m1 $x $y 0.23 0.29}}

    # input quad, A B B A; the outer drains are xn in variant a
    lassign {-1.0 -1.46 -1.92 -2.38} ys yo yi yt
    lassign [expr {$v ne "b" ? [list $yo $yi] : [list $yi $yo]}] yxn yxp
    # The dummies' narrower units keep the lower edge, so their sources are tapped on the
    # lower bar only and the rail contacts follow the lower ring edge.
    set key [expr {$v eq "d" ? "lat_in_d" : "lat_in"}]
    set ytop [expr {[lindex $::size($key) 0] - [lindex $::size(lat_in) 0]}]
    set bars [expr {$v eq "d" ? [list $yt] : [list $ys $yt]}]
    foreach {n x f} {0 -4.24 0  1 -2.12 0  2 0 1  3 2.12 1} {set q($n) [dev XL${v}in$n p $key $x -3.41 $f viasrc 0 viadrn 0]}
    foreach n {0 1 2 3} {
        set d $q($n)
        set xc [expr {$n < 2 ? [g $d x1] : [g $d x2]}]
        set dir [expr {$n < 2 ? 1 : -1}]
        hw m1 [g $d yt] $xc [fin $d 1] 0.23
        hw m1 [g $d yb] $xc [fin $d 0] 0.23
        vw m1 $xc [g $d yb] [g $d yt] 0.23
        set xd [expr {$xc + $dir * 0.2}]
        via1 $xd [g $d yt] h
        via2 $xd [g $d yt]
        vw m3 $xd [g $d yt] 1.0 0.3
        foreach c {0 2} {foreach y $bars {apply $tap [col $d $c] $y; via1 [col $d $c] $y}}
        set yd [expr {$n == 0 || $n == 3 ? $yo : $yi}]
        apply $tap [col $d 1] $yd; via1 [col $d 1] $yd
    }
    # The columns are bare li, contacted only under their bars, because full-height
    # metal 1 columns raise the drain to source coupling of a unit from 0.2 to 0.5 fF.
    # drain bars between two source bars
    hw m2 $yxn -4.77 3.34 $wn
    hw m2 $yxp -3.34 4.77 $wn
    foreach y $bars {hw m2 $y -3.83 3.83 $wn}

    # tail halves at the sides, cross-coupled PMOS in the middle
    set bare {viasrc 0 viadrn 0}
    # The right half's corner (3.02) makes it the mirror image of the left one at three fingers.
    set tl [dev XL${v}taill p lat_tail -5.6 -7.67 0 {*}$bare]
    set tr [dev XL${v}tailr p lat_tail 3.02 -7.67 1 {*}$bare]
    foreach {d side} [list $tl x1 $tr x2] {
        for {set i 0} {$i <= [lindex $::size(lat_tail) 2]} {incr i} {
            set y [expr {$i % 2 ? -5.3 : -6.4}]
            apply $tap [col $d $i] $y; via1 [col $d $i] $y
        }
        gates $d $side
        set xo [g $d $side]
        vw m1 $xo $x3 [g $d yb] 0.23
        via1 $xo $x3
    }
    foreach s {1 -1} {
        set xt [expr {-$s * 3.77}]; set xv [expr {-$s * 2.8}]
        hw m2 -5.3 [expr {-$s * 4.71}] [expr {-$s * 3.13}]
        hw m2 -6.4 [expr {-$s * 5.19}] [expr {-$s * 2.65}]
        via2 $xt $yt; vw m3 $xt -5.3 $yt 0.3; via2 $xt -5.3
        via2 $xv -6.4; via2 $xv 0.2; via1 $xv 0.2; vw m3 $xv -6.4 0.2 0.3
    }
    set cp(1) [dev XL${v}cpl p lat_cp -2.42 -6.32 0 topc 0 {*}$bare]
    set cp(-1) [dev XL${v}cpr p lat_cp 0 -6.32 1 topc 0 {*}$bare]
    rect nwell -6.2 -7.935 6.2 0.265

    # cross-coupled NMOS under them, reset switches outside
    set cn(1) [dev XL${v}cnl n lat_cn -1.58 -11.41 0 botc 0 {*}$bare]
    set cn(-1) [dev XL${v}cnr n lat_cn 0 -11.41 1 botc 0 {*}$bare]
    set rr(1) [dev XL${v}rrl n lat_reset -3.76 -10.41 0 botc 0 {*}$bare]
    set rx(1) [dev XL${v}rxl n lat_reset -5.34 -10.41 0 botc 0 {*}$bare]
    set rr(-1) [dev XL${v}rrr n lat_reset 2.18 -10.41 1 botc 0 {*}$bare]
    set rx(-1) [dev XL${v}rxr n lat_reset 3.76 -10.41 1 botc 0 {*}$bare]
    hw m2 $x3 -5.6 5.6 $wn

    # set-reset latch: r inverters and set devices in two rows beside the clock inverter,
    # keepers in a row of their own under the tracks
    foreach {s f} {1 0 -1 1} {
        foreach {k pk nk x} {inv lat_inv_p lat_inv_n 5.37  set lat_set_p lat_set_n 3.19} {
            set x [expr {$s == 1 ? -$x : $x - 1.58}]
            set sr($k,p,$s) [dev XL${v}${k}p$f p $pk $x [expr {-15.71 - [lindex $::size($pk) 0]}] $f topc 0]
            set sr($k,n,$s) [dev XL${v}${k}n$f n $nk $x [expr {-21.11 - [lindex $::size($nk) 0]}] $f botc 0]
        }
        set x [expr {$s == 1 ? -5.37 : 3.79}]
        set sr(keep,p,$s) [dev XL${v}keepp$f p lat_keep $x -26.63 $f botc 0]
        set x [expr {$s == 1 ? -3.19 : 1.61}]
        set sr(keep,n,$s) [dev XL${v}keepn$f n lat_keep $x -26.58 $f botc 0]
    }
    set ckp [dev XL${v}ckp p lat_ck_p -0.79 -17.71 0 topc 0]
    set ckn [dev XL${v}ckn n lat_ck_n -0.79 -22.11 0 botc 0]
    # The row's n-well runs to the cell edges, where it merges with the next latch's.
    rect nwell -6.2 -17.475 6.2 -14.135
    foreach x {-6.2 3.525} {rect nwell $x -26.895 [expr {$x + 2.675}] -24.635}

    # clock inverter, clk joined between the rows
    set yk -19.85
    vw m1 [fin $ckn 0] [g $ckn yt] [g $ckp yb] 0.23
    up $ckp 0 $hv 1; up $ckp 1 $hk
    down $ckn 0 $b1 1; down $ckn 1 $b3
    via1 0 $yk h; via2 0 $yk
    vw m3 0 $bottom $yk 0.3
    hw m2 $hk -0.65 0.65 0.37
    hw m2 $b3 -0.65 0.65 0.37
    foreach x {-0.65 0.65} {vw m3 $x $b3 $hk 0.3; via2 $x $hk; via2 $x $b3}
    # The spine runs on past the upper cross-coupling line as far as it runs past the
    # lower one, so that rn and rp see the same clkb crossing.
    via2 0 $x3; vw m3 0 $hk -6.3 0.3; via2 0 $hk

    # vdda rail, SR PMOS sources
    rect m1 -6.2 -0.2 6.2 0.6
    for {set x -4.0} {$x <= 4.01} {set x [expr {$x + 0.5}]} {mcon $x $ytop}
    hw m2 $hv -5.6 5.6

    # vdda shields at the cell edges keep the neighbouring latch's x drops off xn and xp,
    # and they feed the SR PMOS line
    foreach x {-5.6 5.6} {vw m3 $x $hv 0.2 0.3; via2 $x 0.2; via1 $x 0.2; via2 $x $hv}

    # vss rail and spines
    rect m1 -6.2 $bottom 6.2 [expr {$bottom + 0.55}]
    hw m2 $c1 -4.49 4.49
    hw m2 $b1 -5.4 5.4
    foreach x {-3.6 3.6} {via2 $x $c1; via2 $x $b1; vw m3 $x $yr $c1 0.3; via2 $x $yr; via1 $x $yr}

    # each half, s = 1 left (xn rn q), s = -1 right (xp rp qb)
    foreach s {1 -1} {
        set m [expr {-$s}]
        set yx [expr {$s == 1 ? $yxn : $yxp}]
        set xq [expr {$m * 4.45}]

        # x: quad bar to cp source and rx drain
        set d $cp($s)
        foreach {xx y} [list [col $d 0] -4.9 [col $rx($s) 0] -9.6] {
            via2 $xx $yx; vw m3 $xx $y -1.3 0.3; via2 $xx $y
            apply $tap $xx $y; via1 $xx $y
        }
        apply $tap [col $d 2] -4.9
        hw m1 -4.9 [col $d 0] [col $d 2] 0.23
        hw m1 [g $d yb] [fin $d 0] [fin $d 1] 0.23

        # r: cp drain, cn drain, rr drain, SR gate
        # The r nodes leave the centre on columns of their own and drop clear of the clock
        # spine, because every fF between rn and rp or clkb slows the regeneration.
        set xr [col $d 1]
        set xu [expr {$m * 1.55}]
        set xd [expr {$m * 2.2}]
        apply $tap $xr -5.35; via1 $xr -5.35
        vw m2 $xr -5.6 -5.35 0.26; hw m2 -5.6 $xr $xu 0.26
        via2 $xu -5.6; vw m3 $xu -9.6 -5.6 0.3; via2 $xu -9.6
        set xc [col $cn($s) 1]
        apply $tap $xc -9.6; via1 $xc -9.6
        via2 $xd -9.6; via2 $xd $t3
        vw m3 $xd $t3 -9.6 0.3
        hw m2 -9.6 $xc [col $rr($s) 1] $wn
        apply $tap [col $rr($s) 1] -9.6; via1 [col $rr($s) 1] -9.6

        # cross-coupled gates: cp and cn of one side share a column
        set xg [fin $d 0]
        set xk [fin $cn($s) 0]
        set gw 0.14
        vw m1 $xg -8.4 [g $d yb] $gw
        rect m1 [expr {min($xg, $xk) - $gw / 2.}] -8.6 [expr {max($xg, $xk) + $gw / 2.}] -8.2
        vw m1 $xk [g $cn($s) yt] -8.4 $gw
        set yg [expr {$s == 1 ? $ya : $yb}]
        via1 $xg $yg
        hw m2 $yg $xg [expr {-$xu}] $wn
        via2 [expr {-$xu}] $yg

        # reset gates to clkb, sources to vss
        foreach d [list $rr($s) $rx($s)] {vw m1 [fin $d 0] [g $d yt] $x3 0.23; via1 [fin $d 0] $x3}
        foreach {d c} [list $cn($s) 0 $rr($s) 0 $rx($s) 1] {
            down $d $c $c1 1
            apply $tap [col $d $c] [expr {[g $d sb] + 0.145}]
        }

        # set-reset latch: supplies, q, the inverted r and the gates
        set ip $sr(inv,p,$s); set in $sr(inv,n,$s)
        set sp $sr(set,p,$s); set sn $sr(set,n,$s)
        set kp $sr(keep,p,$s); set kn $sr(keep,n,$s)
        up $ip 0 $hv 1; up $sp 0 $hv 1
        down $in 0 $b1 1; down $sn 0 $b1 1
        up $sp 1 $hq
        hw m2 $hq $xq [col $sp 1]
        down $sn 1 $b2
        hw m2 $b2 $xq [col $sn 1]
        vw m3 $xq $bottom $hq 0.3
        foreach y [list $hq $b2 $k1 [expr {$s == 1 ? $k4 : $k3}]] {via2 $xq $y}

        # inverted r on an edge riser, across to the far set PMOS
        set xi [expr {$m * 5.6}]
        up $ip 1 $hk; down $in 1 $b3
        hw m2 $hk $xi [col $ip 1]
        hw m2 $b3 $xi [col $in 1]
        set ti [expr {$s == 1 ? $t1 : $t2}]
        vw m3 $xi $b3 $hk 0.3
        foreach y [list $hk $ti $b3] {via2 $xi $y}
        hw m2 $ti $xi [fin $sr(set,p,$m) 0] $wn

        # gates: r to the inverter and the set NMOS, the far inverted r to the set PMOS
        vw m1 [fin $ip 0] [g $in yt] [g $ip yb] 0.23
        vw m1 [fin $sp 0] [expr {$s == 1 ? $t2 : $t1}] [g $sp yb] 0.23
        vw m1 [fin $sn 0] [g $sn yt] $t3 0.23
        via1 [fin $sp 0] [expr {$s == 1 ? $t2 : $t1}]
        foreach x [list [fin $ip 0] [fin $sn 0]] {via1 $x $t3}
        hw m2 $t3 $xd [fin $ip 0] $wn

        # keepers: q down to k1, vdda from its own riser, gates up to the far q
        down $kp 1 $k1; down $kn 1 $k1
        hw m2 $k1 $xq [col $kn 1]
        set xv [expr {$m * 2.9}]
        down $kp 0 $k2 1
        hw m2 $k2 $xv [col $kp 0]
        vw m3 $xv $k2 $hv 0.3; via2 $xv $k2; via2 $xv $hv
        vw m1 [col $kn 0] [g $kn sb] [expr {$bottom + 0.3}] 0.23
        mcon [col $kn 0] [g $kn y1]
        hw m1 [g $kn yt] [fin $kp 0] [fin $kn 0] 0.23
        set xg [expr {$m * 3.5}]
        set yg [expr {$s == 1 ? $k3 : $k4}]
        vw m1 $xg [g $kn yt] $yg 0.23; via1 $xg $yg
        hw m2 $yg $xg [expr {-$xq}] $wn
    }

    foreach {name layer x y} [list clk m3 0 [expr {$bottom + 0.1}] q m3 -4.45 [expr {$bottom + 0.1}] \
            qb m3 4.45 [expr {$bottom + 0.1}]  vdda m1 -6.0 0.2  vss m1 -6.0 $yr] {
        box values [u $x] [u $y] [u $x] [u $y]
        label $name c $layer
    }
    foreach {name x} [list [expr {$v ne "b" ? "inp" : "inn"}] -4.04 [expr {$v ne "b" ? "inn" : "inp"}] -1.92] {
        box values [u $x] [u 0.9] [u $x] [u 0.9]
        label $name c m3
    }
}

proc preamp {} {
    cellname create preamp
    load preamp
    lassign {-3.3 -3.85 -4.35 -4.8 -5.05} h1 hsh yip yin yg1
    lassign {-8.96 -9.46 -9.96 -10.46} mt mn mp mb
    set yg2 -14.9
    lassign {-15.5 -16.0} h2t h2s
    lassign {-22.75 -23.25} h3c h3s
    lassign {-26.7 -27.4} h4f h4v
    set bottom -29.1
    set yr [expr {$bottom + 0.3}]

    # output reset PMOS, outn left and outp right
    set rn [dev XPrstn p pre_rst -1.98 -2.81 0 topc 0]
    set rp [dev XPrstp p pre_rst 0.40 -2.81 1 topc 0]
    foreach d [list $rn $rp] {
        vw m1 [col $d 0] [g $d st] 0.2 0.23
        via1 [col $d 1] -1.2; via2 [col $d 1] -1.2
        vw m1 [fin $d 0] $h1 [g $d yb] 0.23; via1 [fin $d 0] $h1
    }
    hw m2 $h1 [fin $rn 0] [fin $rp 0]
    rect nwell -2.245 -3.075 2.245 0.265

    # input quad in two rows, A B over B A, A = inp and outn; drains meet in the channel between
    set tl [dev XPinA1 n pre_in -2.62 -8.61 0 botc 0]
    set tr [dev XPinB1 n pre_in 0 -8.61 1 botc 0]
    set bl [dev XPinB2 n pre_in -3.36 -14.21 0 topc 0]
    set br [dev XPinA2 n pre_in 0.74 -14.21 1 topc 0]
    set dums {}
    foreach {name x y f c} {XPd1 -4.5 -8.61 0 botc  XPd2 2.62 -8.61 1 botc  XPd3 -5.24 -14.21 0 topc  XPd4 3.36 -14.21 1 topc} {
        lappend dums [dev $name n pre_dummy $x $y $f $c 0]
    }
    foreach d [lrange $dums 0 1] {
        vw m1 [fin $d 0] [g $d yt] [g $d y2] 0.23; mcon [fin $d 0] [g $d y2]
        foreach c {0 1} {vw m1 [col $d $c] [g $d y1] [g $d sb] 0.23; mcon [col $d $c] [g $d y1]}
    }
    foreach d [lrange $dums 2 3] {
        vw m1 [fin $d 0] [g $d y1] [g $d yb] 0.23; mcon [fin $d 0] [g $d y1]
        foreach c {0 1} {vw m1 [col $d $c] [g $d st] [g $d y2] 0.23; mcon [col $d $c] [g $d y2]}
    }
    foreach {d yd} [list $tl $mn $tr $mp] {
        down $d 0 $mt; down $d 2 $mt; down $d 1 $yd
        foreach f {0 1} {vw m1 [fin $d $f] $yg1 [g $d yt] 0.23}
        hw m1 $yg1 [fin $d 0] [fin $d 1] 0.23
    }
    foreach {d yd} [list $bl $mp $br $mn] {
        up $d 0 $mb; up $d 2 $mb; up $d 1 $yd
        foreach f {0 1} {vw m1 [fin $d $f] [g $d yb] $yg2 0.23}
    }
    hw m2 $mt -2.5 2.5
    hw m2 $mn [col $tl 1] [col $br 1]
    hw m2 $mp [col $bl 1] [col $tr 1]
    hw m2 $mb [col $bl 0] [col $br 0]
    via2 -0.97 $mn; via2 0.97 $mp
    foreach x {-0.97 0.97} {vw m3 $x $mp 1.0 0.3}
    foreach x {-2.5 2.5} {
        foreach y [list $mt $mb $h2t] {via2 $x $y}
        vw m3 $x $h2t $mt 0.3
    }

    # inputs: inp to the upper left and lower right units, inn to the others, each
    # between vss shields; clk crosses both on the centre line
    vw m1 [col $tl 1] $yip $yg1 0.23; via1 [col $tl 1] $yip
    vw m1 [col $tr 1] $yg1 $yin 0.23; via1 [col $tr 1] $yin
    hw m2 $yip [col $tl 1] 7.4
    hw m2 $yin -7.4 [col $tr 1]
    hw m1 $yg2 -7.4 [fin $bl 1] 0.23
    hw m1 $yg2 [fin $br 1] 7.4 0.23
    foreach {x y} [list 7.4 $yip -7.4 $yin] {
        via2 $x $y; vw m3 $x $bottom $y 0.3
        via1 $x $yg2; via2 $x $yg2
    }
    hw m2 $hsh -8.1 8.1
    foreach x {-8.1 -6.7 6.7 8.1} {
        via2 $x $hsh; vw m3 $x $yr $hsh 0.3; via2 $x $yr; via1 $x $yr
    }
    foreach x {-6.7 6.7} {via2 $x $h2s}

    # tail halves, the second one over its enable
    # XMtail1 leaves out the contacts on the ring edge it shares with XMtail2, because
    # the taller ring places its own there on another pitch.
    set t1 [dev XPtail1 n pre_tail -1.58 -20.2 0 topc 0 grc 0]
    set t2 [dev XPtail2 n pre_stack 0 -22.2 1 topc 0]
    set en [dev XPenable n pre_stack 1.58 -22.2 0 topc 0]
    up $t1 1 $h2t; up $t2 1 $h2t
    up $t1 0 $h2s 1; up $en 1 $h2s 1
    hw m2 $h2t -2.5 2.5
    hw m2 $h2s -6.7 6.7
    hw m1 [g $t2 yc] [col $t2 0] [col $en 0] 0.23

    # mode inverter under the enable, gates joined on top
    set mp [dev XPmodep p pre_mode 3.3 -25.43 0 botc 0]
    set mn [dev XPmoden n pre_mode 5.7 -25.385 0 botc 0]
    rect nwell 3.035 -25.695 5.145 -23.435
    hw m1 [g $mp yt] [fin $mp 0] [fin $mn 0] 0.23
    down $mp 0 $h4f; down $mp 1 $h4v 1
    down $mn 0 $h4f
    vw m1 [col $mn 1] $yr [g $mn sb] 0.23; mcon [col $mn 1] [g $mn y1]
    hw m2 $h4f [fin $en 0] [col $mn 0]
    hw m2 $h4v [col $mp 1] 4.6

    # gate tracks for clk, fast and slow
    vw m1 [fin $t1 0] $h3c [g $t1 yb] 0.23; via1 [fin $t1 0] $h3c
    vw m1 [fin $t2 0] $h3c [g $t2 yb] 0.23; via1 [fin $t2 0] $h3c
    hw m2 $h3c [fin $t1 0] [fin $t2 0]
    vw m1 [fin $en 0] $h4f [g $en yb] 0.23; via1 [fin $en 0] $h4f
    vw m1 [fin $mp 0] [g $mp yt] $h3s 0.23; via1 [fin $mp 0] $h3s
    hw m2 $h3s -4.9 [fin $mp 0]

    # spines: clk down the centre, slow, vdda
    via1 0 $h1; via2 0 $h1
    vw m3 0 $bottom $h1 0.3
    via2 0 $h3c
    vw m3 -4.9 $bottom $h3s 0.3; via2 -4.9 $h3s
    vw m3 4.6 $h4v 0.2 0.3; via2 4.6 $h4v; via2 4.6 0.2; via1 4.6 0.2

    # rails
    rect m1 -8.4 -0.2 8.4 0.6
    foreach x {-1.7 -0.6 0.6 1.7} {mcon $x 0}
    rect m1 -8.4 $bottom 8.4 [expr {$bottom + 0.55}]

    foreach {name layer x y} [list outn m3 -0.97 0.9  outp m3 0.97 0.9  inp m3 7.4 [expr {$bottom + 0.1}]  inn m3 -7.4 [expr {$bottom + 0.1}] \
            clk m3 0 [expr {$bottom + 0.1}]  slow m3 -4.9 [expr {$bottom + 0.1}]  vdda m1 -8.0 0.2  vss m1 -8.0 $yr] {
        box values [u $x] [u $y] [u $x] [u $y]
        label $name c $layer
    }
}

# source and drain bars of a multi-finger device, spines to a track or rail
proc bars {d cols y x} {
    set xs [list $x]
    foreach c $cols {via1 [col $d $c] $y; lappend xs [col $d $c]}
    hw m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    via2 $x $y
}
# gate of a multi-finger device: pad rows joined on one guard ring side
proc gates {d {side x1}} {
    set n [llength [dict get $d fingers]]
    set top {}; set bot {}
    for {set i 0} {$i < $n} {incr i} {
        if {$n > 1 && $i % 2} {lappend top [fin $d $i]} else {lappend bot [fin $d $i]}
    }
    set x1 [g $d $side]
    if {$n > 1} {
        hw m1 [g $d yt] $x1 [lindex $top end] 0.23
        hw m1 [g $d yb] $x1 [lindex $bot end] 0.23
        vw m1 $x1 [g $d yb] [g $d yt] 0.23
    }
}

proc driver {} {
    cellname create driver
    load driver
    lassign {-4.3 -4.8 -5.3 -5.8 -6.3} tc tb tk tp tl

    # NMOS row under the vss rail
    set pgn [dev XDpgn n drv_pg_n -8.7 -3.57]
    set pdn [dev XDpdn n drv_pd_n -6.2 -3.57]
    set ldn [dev XDldn n drv_ld_n 1.5 -3.57]
    set ckn [dev XDckn n drv_ck_n 5.2 -3.57]
    foreach {d s dr xs xd yd} [list $pgn {0} {1} -8.13 -7.72 $tb  $pdn {0 2} {1 3} -4.67 -4.67 $tp \
                                   $ldn {0 2} {1 3} 3.03 3.03 $tl  $ckn {0} {1} 5.77 6.38 $tk] {
        bars $d $s -1.2 $xs
        vw m3 $xs -1.2 0.1 0.3; via2 $xs 0.1; via1 $xs 0.1
        bars $d $dr -2.4 $xd
        vw m3 $xd $yd -2.4 0.3; via2 $xd $yd
        gates $d
    }
    foreach {d y} [list $pgn $tc $pdn $tb $ldn $tk $ckn $tc] {
        vw m1 [fin $d 0] $y [g $d yb] 0.23; via1 [fin $d 0] $y
    }
    foreach d [list $pgn $ckn] {pad m1 [fin $d 0] [g $d yt] 0.4 0.23}

    # PMOS row over the vdda rail
    set pgp [dev XDpgp p drv_pg_p -8.8 -10.06]
    set pdp [dev XDpdp p drv_pd_p -6.2 -11.56]
    set ldp [dev XDldp p drv_ld_p 1.5 -12.56]
    set ckp [dev XDckp p drv_ck_p 5.5 -10.56]
    foreach {d s dr xs xd yd} [list $pgp {0 2} {1} -8.23 -7.72 $tb  $pdp {0 2 4 6} {1 3 5} -3.71 -3.71 $tp \
                                   $ldp {0 2} {1 3} 3.03 3.03 $tl  $ckp {0 2} {1} 6.07 6.38 $tk] {
        set st [g $d st]
        bars $d $dr [expr {$st - 0.3}] $xd
        vw m3 $xd [expr {$st - 0.3}] $yd 0.3; via2 $xd $yd
        bars $d $s [expr {$st - 1.0}] $xs
        vw m3 $xs -12.75 [expr {$st - 1.0}] 0.3; via2 $xs -12.75; via1 $xs -12.75
        gates $d
    }
    foreach {d y} [list $pgp $tc $pdp $tb $ldp $tk $ckp $tc] {
        vw m1 [fin $d 1] [g $d yt] $y 0.23; via1 [fin $d 1] $y
    }
    rect nwell -9.065 -12.825 7.91 -6.635

    # tracks and ports: clk in, pclk and lclk out
    hw m2 $tc -7.91 [fin $ckp 1]
    hw m2 $tb -7.75 [fin $pdp 1]
    hw m2 $tk [fin $ldn 0] 6.38
    hw m2 $tp -4.67 -2.2
    hw m2 $tl 0 3.03
    foreach {x y} [list -2.2 $tp -1.0 $tc 0 $tl] {via2 $x $y; vw m3 $x $y 1.0 0.3}

    # rails
    rect m1 -9.2 -0.2 7.6 0.45
    foreach x {-8.4 -7.5 -5.8 -4.4 -3.5 1.9 3.0 4.2 5.5 6.4} {mcon $x 0}
    rect m1 -9.2 -13.1 7.6 -12.35
    foreach x {2.0 2.8 3.6 4.3} {mcon $x -12.56}
}

proc bank {} {
    cellname create bank
    load bank
    set bottom -29.1

    # one row in threshold order, each interpolating latch between its two preamplifiers
    set x 0
    foreach {n kind} {Ld0 latch_d P0 preamp L0 latch_b L1 latch_a L2 latch_b P1 preamp L3 latch_a
                      L4 latch_b P2 preamp L5 latch_a L6 latch_b P3 preamp Ld3 latch_d} {
        set w [expr {$kind eq "preamp" ? 16.8 : 12.4}]
        set cx($n) [expr {$x + $w / 2.}]
        set cell($n) $kind
        set left($n) $x
        set x [expr {$x + $w}]
        set right($n) $x
        box values [u $cx($n)] 0 [u $cx($n)] 0
        getcell $kind child 0 0
        identify X$n
    }
    set width $x

    # output bus: p outputs on the lower line, n outputs on the upper one
    # Every piece spans one preamplifier and two latches. Drops are minimum m2, which
    # couples far less than m3 where it passes under the other line. A drop to the
    # lower line stops short of the upper one, because over an interpolating latch the
    # upper line belongs to the neighbouring preamplifier, and its end length (ypdrop)
    # and the shield height (ys) below are set so that each preamplifier's two nets
    # extract equal within 0.05 fF.
    lassign {2.0 3.6} yp yn
    set ypdrop 3.3
    foreach n [array names cx] {
        set c $cx($n)
        switch $cell($n) {
            preamp  {set drops [list [expr {$c + 0.97}] $yp [expr {$c - 0.97}] $yn]}
            latch_a - latch_d {set drops [list [expr {$c - 4.04}] $yp [expr {$c + 4.04}] $yp [expr {$c - 1.92}] $yn [expr {$c + 1.92}] $yn]}
            latch_b {set drops [list [expr {$c - 1.92}] $yp [expr {$c + 1.92}] $yp [expr {$c - 4.04}] $yn [expr {$c + 4.04}] $yn]}
        }
        foreach {xd y} $drops {
            vw m3 $xd 0.9 1.1 0.3; via2 $xd 1.1
            vw m2 $xd 1.1 [expr {$y == $yp ? $ypdrop : 3.9}] 0.14
            via2 $xd $y; via3 $xd $y; pad m3 $xd $y 0.38 0.66
        }
    }
    foreach {y cells} [list $yp {Ld0 L0} $yp {L1 P1} $yp {L3 P2} $yp {L5 P3} $yp {Ld3 Ld3} \
                            $yn {Ld0 Ld0} $yn {P0 L1} $yn {L2 L3} $yn {L4 L5} $yn {L6 Ld3}] {
        lassign $cells a b
        hw m4 $y [expr {$left($a) + 0.5}] [expr {$right($b) - 0.5}] 0.3
    }

    # vdda shield between the lines over the interpolating latches and the dummies
    # The lines of neighbouring preamplifiers run side by side there. The end latches
    # have no such neighbour, so 1.2 fF between the lines put 6 to 8 mV on them. Each
    # preamplifier's two lines get one shield piece each.
    set ys 2.63
    foreach n {Ld0 L1 L3 L5 Ld3} {
        set c $cx($n)
        hw m4 $ys [expr {$left($n) + 0.5}] [expr {$right($n) - 0.5}] 0.3
        via1 $c 0.2
        vw m2 $c 0.2 3.9 0.14
        via2 $c $ys; via3 $c $ys; pad m3 $c $ys 0.38 0.66
    }

    # dummy latch inputs on vdda: the n input of the first, the p input of the last
    foreach x [list [expr {$cx(Ld0) - 1.92}] [expr {$cx(Ld0) + 1.92}] [expr {$cx(Ld3) - 4.04}] [expr {$cx(Ld3) + 4.04}]] {
        via2 $x 0.2; via1 $x 0.2
    }

    # clock, mode and input lines under the row
    lassign {-29.9 -30.7 -31.5 -32.1} ylc ypc ysl ypin
    hw m4 $ylc $cx(Ld0) $cx(Ld3) 0.5
    hw m4 $ypc $cx(P0) $cx(P3) 0.5
    hw m4 $ysl [expr {$cx(P0) - 4.9}] [expr {$cx(P3) - 4.9}] 0.4
    foreach n {Ld0 L0 L1 L2 L3 L4 L5 L6 Ld3} {vw m3 $cx($n) $ylc $bottom 0.3; via3 $cx($n) $ylc}
    set i 0
    foreach n {P0 P1 P2 P3} {
        set c $cx($n)
        vw m3 $c $ypc $bottom 0.3; via3 $c $ypc
        vw m3 [expr {$c - 4.9}] $ysl $bottom 0.3; via3 [expr {$c - 4.9}] $ysl
        foreach {d name} [list 7.4 inp$i -7.4 inn$i] {port [expr {$c + $d}] $ypin $name $bottom}
        incr i
    }
    set k 0
    foreach n {L0 L1 L2 L3 L4 L5 L6} {port [expr {$cx($n) - 4.45}] $ypin dec$k $bottom; incr k}

    # clock drivers under the middle latch, lclk straight up into its clock spine
    set xd $cx(L3)
    set yd -33.9
    box values [u $xd] [u $yd] [u $xd] [u $yd]
    getcell driver child 0 0
    identify Xdrv
    vw m3 $xd $ylc [expr {$yd + 1.0}] 0.3
    vw m3 [expr {$xd - 2.2}] $ypc [expr {$yd + 1.0}] 0.3; via3 [expr {$xd - 2.2}] $ypc
    port [expr {$xd - 1.0}] $ypin clk [expr {$yd + 1.0}]
    set yr [expr {$bottom + 0.3}]
    foreach dx {-3.6 2.2} {
        set xs [expr {$xd + $dx}]
        vw m3 $xs [expr {$yd + 0.1}] $yr 0.3
        via2 $xs [expr {$yd + 0.1}]; via1 $xs [expr {$yd + 0.1}]
    }
    via2 [expr {$xd + 2.2}] $yr; via1 [expr {$xd + 2.2}] $yr

    # supplies: vdda straps at the row ends feed the line under the drivers
    set yv [expr {$yd - 12.75}]
    rect m1 -1.6 -0.2 0 0.6
    rect m1 $width -0.2 [expr {$width + 1.6}] 0.6
    hw m4 $yv -1.5 [expr {$width + 1.5}] 1.2
    foreach xs [list -1.0 [expr {$width + 1.0}]] {
        vw m3 $xs $yv 0.5 1.0
        via1 $xs 0.2; via2 $xs 0.2; via3 $xs $yv
    }
    foreach dx {-8.23 -3.71 3.03 6.07} {via3 [expr {$xd + $dx}] $yv}
    box values [u 0] [u $yv] [u 0] [u $yv]
    label vdda c m4
    set xs [expr {$cx(L3) + 5.0}]
    pad m1 $xs $yr 0.3 0.3
    box values [u $xs] [u $yr] [u $xs] [u $yr]
    label vss c m1
    box values [u [expr {$cx(P0) - 4.9}]] [u $ysl] [u [expr {$cx(P0) - 4.9}]] [u $ysl]
    label slow c m4
}

# bank port: an m3 stub from ytop down to y, labelled
proc port {x y name ytop} {
    vw m3 $x $y $ytop 0.3
    pad m3 $x $y 0.3 0.4
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c m3
}

file mkdir build/layout
cd build/layout
latch a
latch b
latch d
preamp
driver
bank
select top cell
writeall force
gds write bank.gds
quit -noprompt
