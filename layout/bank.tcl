# Comparator bank: preamplifiers and latches from the kit's transistor generators,
# thirteen cells in one row, wired with explicit geometry.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bank.tcl

# device sizes, w l (um) and fingers, as in cells/*.spice
set size(pre_in)      {1.5 0.6 2}   ;# XMin_p, XMin_n: two units each, w=6
set size(pre_dummy)   {1.5 0.6 1}   ;# input pair end dummies, all on vss
set size(pre_tail)    {2 0.15 1}    ;# XMtail1, XMtail2
set size(pre_rst)     {1.5 0.15 1}  ;# XMrst_p, XMrst_n
set size(pre_clkb_p)  {1 0.15 1}    ;# XMclkb_p
set size(pre_clkb_n)  {0.5 0.15 1}  ;# XMclkb_n
set size(pre_nor_p)   {2 0.15 1}    ;# XMnor1_p, XMnor2_p in series
set size(pre_nor_n)   {0.5 0.15 1}  ;# XMnor1_n, XMnor2_n
set size(lat_in)      {1.75 0.2 2}  ;# XMin_p, XMin_n: two units each, w=7
set size(lat_tail)    {2 0.15 8}    ;# XMtail, w=16
set size(lat_cp)      {1 0.15 1}    ;# XMcp_n, XMcp_p
set size(lat_cn)      {1.5 0.15 1}  ;# XMcn_n, XMcn_p
set size(lat_reset)   {0.5 0.15 1}  ;# XMrx_*, XMrr_*
set size(lat_ck_p)    {2 0.15 1}    ;# XMck_p
set size(lat_ck_n)    {1 0.15 1}    ;# XMck_n
set size(lat_nor_p)   {1.5 0.15 1}  ;# XMq*_p, XMqb*_p
set size(lat_nor_n)   {0.65 0.15 1} ;# XMq*_n, XMqb*_n
set size(drv_ck_p)    {2 0.15 2}    ;# XMck_p, w=4
set size(drv_ck_n)    {2 0.15 1}    ;# XMck_n
set size(drv_pg_p)    {1.5 0.15 2}  ;# XMpg_p, w=3
set size(drv_pg_n)    {2 0.15 1}    ;# XMpg_n
set size(drv_pd_p)    {3 0.15 8}    ;# XMpd_p, w=24
set size(drv_pd_n)    {2 0.15 4}    ;# XMpd_n, w=8
set size(drv_ld_p)    {4 0.15 4}    ;# XMld_p, w=16
set size(drv_ld_n)    {2 0.15 4}    ;# XMld_n, w=8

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

# kit transistor, guard ring centre line lower left at x y;
# returns its columns, fingers, poly contact rows and strip ends
# place a kit transistor with its guard ring centre line lower left at x y
proc dev {name type key x y {flip 0} args} {
    lassign $::size($key) w l nf
    box values [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name w $w l $l nf $nf {*}$args
    if {$flip} {select cell $name; sideways; select clear}
    lassign [instance list abutment $name] x1 y1 x2 y2
    foreach v {x1 y1 x2 y2} {set $v [expr {[set $v] / 200.0}]}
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
# polycont rows of a placed device, in its own frame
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

proc latch {} {
    cellname create latch
    load latch
    # track heights: h1 (cp gates), pocket, h2, g, b, c
    lassign {-3.95 -4.4} h1a h1b
    lassign {-7.6 -8.1} pka pkb
    lassign {-9.0 -9.42 -9.84 -10.35} h2v h2m h2q h2k
    lassign {-14.25 -14.75 -15.2} ga gb gc
    lassign {-18.4 -18.9 -19.45 -19.95 -20.4} b1 b2 b3 b4 b5
    lassign {-24.2 -24.7} c1 c2
    set bottom -25.7

    # input quad, A B B A, inp on the outer units
    foreach {n x f} {0 -4.24 0  1 -2.12 0  2 0 1  3 2.12 1} {set q($n) [dev XLin$n p lat_in $x -3.41 $f]}
    foreach n {0 1 2 3} {
        set d $q($n)
        set xc [expr {$n < 2 ? [g $d x1] : [g $d x2]}]
        set dir [expr {$n < 2 ? 1 : -1}]
        hw m1 [g $d yt] $xc [fin $d 1] 0.23
        hw m1 [g $d yb] $xc [fin $d 0] 0.23
        vw m1 $xc [g $d yb] [g $d yt] 0.23
        set xd [expr {$xc + $dir * 0.55}]
        via1 $xd [g $d yt] h
        via2 $xd [g $d yt]
        vw m3 $xd [g $d yt] 1.0 0.3
        foreach c {0 2} {via1 [col $d $c] -2.0}
        via1 [col $d 1] [expr {$n == 0 || $n == 3 ? -1.505 : -1.105}]
    }
    hw m2 -1.505 -5.1 3.34
    hw m2 -1.105 -3.34 5.1
    hw m2 -2.0 -3.83 3.83
    via2 -5.1 -1.505
    via2 5.1 -1.105
    foreach x {-1.0 1.0} {via2 $x -2.05; vw m3 $x -6.05 -2.05 0.3; via2 $x -6.05}

    # tail
    set t [dev XLtail p lat_tail -2.49 -8.57]
    foreach i {1 3 5 7} {via1 [col $t $i] -6.05}
    foreach i {0 2 4 6 8} {via1 [col $t $i] -7.4}
    hw m2 -6.05 -1.6 1.6
    hw m2 -7.4 -2.08 2.08
    hw m1 [g $t yt] -2.49 2.49 0.23
    hw m1 [g $t yb] -2.49 2.49 0.23
    foreach x {-2.49 2.49} {
        vw m1 $x [g $t yb] [g $t yt] 0.23
        via1 $x [g $t yb]; via2 $x [g $t yb]
        vw m3 $x $b3 [g $t yb] 0.3
        via2 $x $h2k; via2 $x $b3
    }
    via2 0 -7.4

    # cross-coupled PMOS, SR latch PMOS, clock inverter PMOS
    set cp(1) [dev XLcpl p lat_cp -4.67 -7.22 0 botc 0]
    set cp(-1) [dev XLcpr p lat_cp 3.09 -7.22 1 botc 0]
    set sp1(1) [dev XLq1p p lat_nor_p -4.55 -13.67 0 topc 0]
    set sp2(1) [dev XLq2p p lat_nor_p -2.97 -13.67 0 topc 0]
    set ckp [dev XLckp p lat_ck_p -0.79 -14.17 0 topc 0]
    set sp2(-1) [dev XLqb2p p lat_nor_p 1.39 -13.67 1 topc 0]
    set sp1(-1) [dev XLqb1p p lat_nor_p 2.97 -13.67 1 topc 0]
    rect nwell -4.935 -14.435 4.935 0.265

    # SR latch NMOS, clock inverter NMOS
    set sn1(1) [dev XLq1n n lat_nor_n -4.55 -17.71 0 botc 0]
    set sn2(1) [dev XLq2n n lat_nor_n -2.97 -17.71 0 botc 0]
    set ckn [dev XLckn n lat_ck_n -0.79 -18.06 0 botc 0]
    set sn2(-1) [dev XLqb2n n lat_nor_n 1.39 -17.71 1 botc 0]
    set sn1(-1) [dev XLqb1n n lat_nor_n 2.97 -17.71 1 botc 0]

    # cross-coupled NMOS, reset switches
    set cn(1) [dev XLcnl n lat_cn -5.34 -23.76 0 botc 0]
    set rx(1) [dev XLrxl n lat_reset -3.16 -22.76 0 botc 0]
    set rr(1) [dev XLrrl n lat_reset -1.58 -22.76 0 botc 0]
    set rr(-1) [dev XLrrr n lat_reset 0 -22.76 1 botc 0]
    set rx(-1) [dev XLrxr n lat_reset 1.58 -22.76 1 botc 0]
    set cn(-1) [dev XLcnr n lat_cn 3.76 -23.76 1 botc 0]

    # clock inverter, clk spine, clkb tracks
    vw m1 0 [g $ckn yt] [g $ckp yb] 0.23
    via1 0 $ga; via2 0 $ga
    vw m3 0 $bottom $ga 0.3
    vw m1 [col $ckp 0] $h2v [g $ckp st] 0.23; via1 [col $ckp 0] $h2v
    vw m1 [col $ckp 1] $h2k [g $ckp st] 0.23; via1 [col $ckp 1] $h2k
    hw m2 $h2k -2.49 2.49
    vw m1 [col $ckn 0] [g $ckn sb] $b1 0.23; via1 [col $ckn 0] $b1; mcon [col $ckn 0] [g $ckn y1]
    vw m1 [col $ckn 1] [g $ckn sb] $b3 0.23; via1 [col $ckn 1] $b3
    hw m2 $b3 -2.49 2.49

    # vdda rail and spine, SR PMOS sources
    rect m1 -6.2 -0.2 6.2 0.6
    for {set x -4.0} {$x <= 4.01} {set x [expr {$x + 0.5}]} {mcon $x 0}
    via1 0 0.2; via2 0 0.2
    vw m3 0 $h2v 0.2 0.3
    via2 0 $h2v
    hw m2 $h2v -4.14 4.14

    # vss rail and spines, N1 sources
    rect m1 -6.2 $bottom 6.2 [expr {$bottom + 0.55}]
    set yr [expr {$bottom + 0.3}]
    hw m2 $b1 -4.11 4.11
    foreach x {-0.7 0.7} {via2 $x $b1; vw m3 $x $yr $b1 0.3; via2 $x $yr; via1 $x $yr}

    # crossing tracks: h1 (cp gates), g (SR gates), b (cn gates)
    hw m2 $h1a -3.88 5.75
    hw m2 $h1b -5.75 3.88
    hw m2 $gb -4.45 2.18
    hw m2 $gc -2.18 4.45
    hw m2 $b4 -4.55 5.75
    hw m2 $b5 -5.75 4.55

    # each half, s = 1 left (xn rn q), s = -1 right (xp rp qb)
    foreach s {1 -1} {
        set xr [expr {-$s * 5.75}]; set xx [expr {-$s * 5.1}]; set xq [expr {-$s * 4.45}]
        set yh [expr {$s == 1 ? $h1b : $h1a}]
        vw m3 $xr $c1 $yh 0.3
        vw m3 $xx $c2 [expr {$s == 1 ? -1.505 : -1.105}] 0.3
        vw m3 $xq $bottom $h2q 0.3
        foreach y [list $yh $pkb $ga [expr {$s == 1 ? $b5 : $b4}] $c1] {via2 $xr $y}
        foreach y [list $pka $c2] {via2 $xx $y}
        foreach y [list $h2q [expr {$s == 1 ? $gb : $gc}] $b2] {via2 $xq $y}

        # cp: gate up to h1, x and r down to the pocket tracks
        set d $cp($s)
        vw m1 [fin $d 0] [g $d yt] [expr {$s == 1 ? $h1a : $h1b}] 0.23
        via1 [fin $d 0] [expr {$s == 1 ? $h1a : $h1b}]
        vw m1 [col $d 0] $pka [g $d sb] 0.23; via1 [col $d 0] $pka
        vw m1 [col $d 1] $pkb [g $d sb] 0.23; via1 [col $d 1] $pkb
        hw m2 $pka $xx [col $d 0]
        hw m2 $pkb $xr [col $d 1]

        # SR PMOS: vdda, qm and q up to h2
        set a $sp1($s); set b $sp2($s)
        vw m1 [col $a 0] [g $a st] $h2v 0.23; via1 [col $a 0] $h2v; mcon [col $a 0] [g $a y2]
        vw m1 [col $a 1] [g $a st] $h2m 0.23; via1 [col $a 1] $h2m
        vw m1 [col $b 0] [g $b st] $h2m 0.23; via1 [col $b 0] $h2m
        hw m2 $h2m [col $a 1] [col $b 0]
        vw m1 [col $b 1] [g $b st] $h2q 0.23; via1 [col $b 1] $h2q
        hw m2 $h2q $xq [col $b 1]

        # SR gates through g
        set c $sn1($s); set e $sn2($s)
        vw m1 [fin $a 0] [g $c yt] [g $a yb] 0.23
        vw m1 [fin $b 0] [g $e yt] [g $b yb] 0.23
        via1 [fin $a 0] $ga
        hw m2 $ga $xr [fin $a 0]
        via1 [fin $b 0] [expr {$s == 1 ? $gc : $gb}]

        # SR NMOS: vss and q down to b
        vw m1 [col $c 0] [g $c sb] $b1 0.23; via1 [col $c 0] $b1 h; mcon [col $c 0] [g $c y1]
        vw m1 [col $c 1] [g $c sb] $b2 0.23; via1 [col $c 1] $b2
        vw m1 [col $e 0] [g $e sb] $b2 0.23; via1 [col $e 0] $b2
        vw m1 [col $e 1] [g $e sb] $b1 0.23; via1 [col $e 1] $b1; mcon [col $e 1] [g $e y1]
        hw m2 $b2 $xq [col $e 0]

        # cn and reset gates up to b
        set d $cn($s)
        set yg [expr {$s == 1 ? $b4 : $b5}]
        vw m1 [fin $d 0] [g $d yt] $yg 0.23; via1 [fin $d 0] $yg
        foreach d [list $rx($s) $rr($s)] {vw m1 [fin $d 0] [g $d yt] $b3 0.23; via1 [fin $d 0] $b3}

        # cn, rx, rr: r and x down to c, vss to the rail
        set d $cn($s)
        vw m1 [col $d 0] [g $d sb] $yr 0.23; mcon [col $d 0] [g $d y1]
        vw m1 [col $d 1] [g $d sb] $c1 0.23; via1 [col $d 1] $c1
        set d $rx($s)
        vw m1 [col $d 0] [g $d sb] $c2 0.23; via1 [col $d 0] $c2
        vw m1 [col $d 1] [g $d sb] $yr 0.23; mcon [col $d 1] [g $d y1]
        set d $rr($s)
        vw m1 [col $d 0] [g $d sb] $c1 0.23; via1 [col $d 0] $c1
        vw m1 [col $d 1] [g $d sb] $yr 0.23; mcon [col $d 1] [g $d y1]
        hw m2 $c1 $xr [col $rr($s) 0]
        hw m2 $c2 $xx [col $rx($s) 0]
    }

    # ports
    foreach {name layer x y} [list inp m3 -3.69 0.9  inn m3 -1.57 0.9  clk m3 0 [expr {$bottom + 0.1}] \
            q m3 -4.45 [expr {$bottom + 0.1}]  qb m3 4.45 [expr {$bottom + 0.1}]  vdda m1 -6.0 0.2  vss m1 -6.0 $yr] {
        box values [u $x] [u $y] [u $x] [u $y]
        label $name c $layer
    }
}

proc preamp {} {
    cellname create preamp
    load preamp
    set h1 -3.4
    lassign {-7.5 -8.0 -8.5 -9.0 -9.5 -10.0} h2n h2p h2t h2s h2b h2f
    lassign {-14.45 -14.95 -15.45 -15.95} h3c h3f h3b h3s
    lassign {-20.4 -20.9 -21.4 -21.9} h4v h4b h4m h4f
    set bottom -25.7

    # output reset PMOS, outn left and outp right
    set rn [dev XPrstn p pre_rst -1.98 -2.81 0 topc 0]
    set rp [dev XPrstp p pre_rst 0.40 -2.81 1 topc 0]
    foreach d [list $rn $rp] {
        vw m1 [col $d 0] [g $d st] 0.2 0.23
        via1 [col $d 1] -1.2; via2 [col $d 1] -1.2
        vw m1 [fin $d 0] $h1 [g $d yb] 0.23; via1 [fin $d 0] $h1
    }
    hw m2 $h1 -4.1 1.19
    rect nwell -2.245 -3.075 2.245 0.265

    # input quad, A B B A between dummies, inp on the outer units
    set y0 -7.01
    set dl [dev XPdl n pre_dummy -7.87 $y0 0 topc 0]
    foreach {n x f} {0 -5.84 0  1 -2.92 0  2 0 1  3 2.92 1} {set q($n) [dev XPin$n n pre_in $x $y0 $f topc 0]}
    set dr [dev XPdr n pre_dummy 5.84 $y0 1 topc 0]
    set yc [expr {[g $q(0) yc] + 0.05}]
    foreach d [list $dl $dr] {
        foreach c {0 1} {vw m1 [col $d $c] [g $d st] [g $d y2] 0.23; mcon [col $d $c] [g $d y2]}
        vw m1 [fin $d 0] [g $d y1] [g $d yb] 0.23; mcon [fin $d 0] [g $d y1]
    }
    foreach n {0 1 2 3} {
        set d $q($n)
        set outer [expr {$n == 0 || $n == 3}]
        foreach c {0 2} {via1 [col $d $c] [expr {$yc - 0.5}]}
        via1 [col $d 1] [expr {$outer ? $yc : $yc + 0.5}]
        foreach f {0 1} {
            set yg [expr {$outer ? $h2p : $h2n}]
            vw m1 [fin $d $f] $yg [g $d yb] 0.23; via1 [fin $d $f] $yg
        }
    }
    hw m2 $yc -4.54 4.54
    hw m2 [expr {$yc + 0.5}] -4.54 4.54
    hw m2 [expr {$yc - 0.5}] -5.43 5.43
    via2 -0.97 $yc
    via2 0.97 [expr {$yc + 0.5}]
    foreach x {-0.97 0.97} {vw m3 $x [expr {$yc - 0.25}] 1.0 0.3}
    foreach x {-3.0 3.0} {via2 $x [expr {$yc - 0.5}]; vw m3 $x $h2t [expr {$yc - 0.5}] 0.3; via2 $x $h2t}
    hw m2 $h2n -2.405 2.405
    hw m2 $h2p -4.825 4.825
    via2 -1.9 $h2p; vw m3 -1.9 $bottom $h2p 0.3
    via2 1.9 $h2n; vw m3 1.9 $bottom $h2n 0.3

    # tail halves, clock gating logic
    set t1 [dev XPtail1 n pre_tail -1.58 -13.91 0 topc 0]
    set t2 [dev XPtail2 n pre_tail 0 -13.91 1 topc 0]
    set cbn [dev XPclkbn n pre_clkb_n 2.2 -12.41 0 topc 0]
    set n1n [dev XPnor1n n pre_nor_n 4.38 -12.41 0 topc 0]
    set n2n [dev XPnor2n n pre_nor_n 6.56 -12.41 0 topc 0]
    set cbp [dev XPclkbp p pre_clkb_p 2.2 -18.86 0 botc 0]
    set n1p [dev XPnor1p p pre_nor_p 4.38 -19.86 0 botc 0]
    set n2p [dev XPnor2p p pre_nor_p 6.56 -19.86 0 botc 0]
    up $t1 1 $h2t; up $t2 1 $h2t
    up $t1 0 $h2s 1; up $t2 0 $h2s 1
    up $cbn 0 $h2s 1; up $cbn 1 $h2b
    up $n1n 0 $h2s 1; up $n1n 1 $h2f
    up $n2n 0 $h2f; up $n2n 1 $h2s 1
    hw m2 $h2t -3.0 3.0
    hw m2 $h2s -5.0 [col $n2n 1]
    hw m2 $h2b [col $cbn 1] 3.9
    hw m2 $h2f [col $n1n 1] [col $n2n 0]
    down $cbp 0 $h4v 1; down $cbp 1 $h4b
    down $n1p 0 $h4v 1; down $n1p 1 $h4m
    down $n2p 0 $h4m; down $n2p 1 $h4f
    hw m2 $h4v [col $cbp 0] [col $n1p 0]
    hw m2 $h4b [col $cbp 1] 3.9
    hw m2 $h4m [col $n1p 1] [col $n2p 0]
    hw m2 $h4f 6.2 [col $n2p 1]
    rect nwell 1.935 -20.125 8.405 -16.285

    # gate columns through h3
    foreach {dn dp y} [list $cbn $cbp $h3c  $n1n $n1p $h3b  $n2n $n2p $h3s] {
        vw m1 [fin $dn 0] [g $dp yt] [g $dn yb] 0.23; via1 [fin $dn 0] $y
    }
    vw m1 [fin $t1 0] $h3c [g $t1 yb] 0.23; via1 [fin $t1 0] $h3c
    vw m1 [fin $t2 0] $h3f [g $t2 yb] 0.23; via1 [fin $t2 0] $h3f
    hw m2 $h3c -4.1 [fin $cbn 0]
    hw m2 $h3f [fin $t2 0] 6.2
    hw m2 $h3b 3.9 [fin $n1n 0]
    hw m2 $h3s [fin $n2n 0] 8.0

    # spines: clk, clkb, clk_fast, slow, vdda, vss
    vw m3 -4.1 $bottom $h1 0.3
    foreach y [list $h1 $h3c] {via2 -4.1 $y}
    vw m3 3.9 $h4b $h2b 0.3
    foreach y [list $h2b $h3b $h4b] {via2 3.9 $y}
    vw m3 6.2 $h4f $h2f 0.3
    foreach y [list $h2f $h3f $h4f] {via2 6.2 $y}
    vw m3 8.0 $bottom $h3s 0.3; via2 8.0 $h3s
    vw m3 4.6 $h4v 0.2 0.3; via2 4.6 $h4v; via2 4.6 0.2; via1 4.6 0.2
    set yr [expr {$bottom + 0.3}]
    vw m3 -5.0 $yr $h2s 0.3; via2 -5.0 $h2s; via2 -5.0 $yr; via1 -5.0 $yr

    # rails
    rect m1 -8.4 -0.2 8.4 0.6
    foreach x {-1.7 -0.6 0.6 1.7} {mcon $x 0}
    rect m1 -8.4 $bottom 8.4 [expr {$bottom + 0.55}]

    foreach {name layer x y} [list outn m3 -0.97 0.9  outp m3 0.97 0.9  inp m3 -1.9 [expr {$bottom + 0.1}]  inn m3 1.9 [expr {$bottom + 0.1}] \
            clk m3 -4.1 [expr {$bottom + 0.1}]  slow m3 8.0 [expr {$bottom + 0.1}]  vdda m1 -8.0 0.2  vss m1 -8.0 $yr] {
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
# gate of a multi-finger device: pad rows joined on the left guard ring
proc gates {d} {
    set n [llength [dict get $d fingers]]
    set top {}; set bot {}
    for {set i 0} {$i < $n} {incr i} {
        if {$n > 1 && $i % 2} {lappend top [fin $d $i]} else {lappend bot [fin $d $i]}
    }
    set x1 [g $d x1]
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
    foreach {d s dr xs xd yd} [list $pgn {0} {1} -8.13 -7.72 $tb  $pdn {0 2 4} {1 3} -4.67 -4.67 $tp \
                                   $ldn {0 2 4} {1 3} 3.03 3.03 $tl  $ckn {0} {1} 5.77 6.38 $tk] {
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
    foreach {d s dr xs xd yd} [list $pgp {0 2} {1} -8.23 -7.72 $tb  $pdp {0 2 4 6 8} {1 3 5 7} -3.71 -3.71 $tp \
                                   $ldp {0 2 4} {1 3} 3.03 3.03 $tl  $ckp {0 2} {1} 6.07 6.38 $tk] {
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

    # one row in threshold order, each interpolating latch between its two preamplifiers
    set x 0
    foreach n {Ld0 P0 L0 L1 L2 P1 L3 L4 P2 L5 L6 P3 Ld3} {
        set kind [expr {[string match P* $n] ? "preamp" : "latch"}]
        set w [expr {$kind eq "preamp" ? 16.8 : 12.4}]
        set cx($n) [expr {$x + $w / 2.}]
        set left($n) $x
        set x [expr {$x + $w}]
        set right($n) $x
        box values [u $cx($n)] 0 [u $cx($n)] 0
        getcell $kind child 0 0
        identify X$n
    }
    set width $x

    # output bus: p outputs on one line, n outputs on the next, vdda shields outside
    # Every piece spans one preamplifier and two latches and every drop crosses both
    # lines, so the compared nets see the same wire.
    lassign {1.8 2.6 3.4 4.2} ys yp yn yt
    foreach n [array names cx] {
        if {[string match P* $n]} {
            set drops [list [expr {$cx($n) + 0.97}] $yp [expr {$cx($n) - 0.97}] $yn]
        } else {
            set drops {}
            foreach d {-3.69 3.69} {lappend drops [expr {$cx($n) + $d}] $yp}
            foreach d {-1.57 1.57} {lappend drops [expr {$cx($n) + $d}] $yn}
        }
        foreach {xd y} $drops {vw m3 $xd 0.9 3.8 0.3; via3 $xd $y}
    }
    foreach {y cells} [list $yp {Ld0 L0} $yp {L1 P1} $yp {L3 P2} $yp {L5 P3} $yp {Ld3 Ld3} \
                            $yn {Ld0 Ld0} $yn {P0 L1} $yn {L2 L3} $yn {L4 L5} $yn {L6 Ld3}] {
        lassign $cells a b
        hw m4 $y [expr {$left($a) + 0.5}] [expr {$right($b) - 0.5}] 0.4
    }
    foreach x [list [expr {$cx(Ld0) - 1.57}] [expr {$cx(Ld0) + 1.57}] [expr {$cx(Ld3) - 3.69}] [expr {$cx(Ld3) + 3.69}]] {
        via2 $x 0.2; via1 $x 0.2
    }
    foreach y [list $ys $yt] {hw m4 $y -1.5 [expr {$width + 1.5}] 0.4}

    # clock, mode and input lines under the row
    lassign {-26.5 -27.3 -28.1 -28.7} ylc ypc ysl ypin
    hw m4 $ylc $cx(Ld0) $cx(Ld3) 0.5
    hw m4 $ypc [expr {$cx(P0) - 4.1}] [expr {$cx(P3) - 4.1}] 0.5
    hw m4 $ysl [expr {$cx(P0) + 8.0}] [expr {$cx(P3) + 8.0}] 0.4
    foreach n {Ld0 L0 L1 L2 L3 L4 L5 L6 Ld3} {vw m3 $cx($n) $ylc -25.6 0.3; via3 $cx($n) $ylc}
    set i 0
    foreach n {P0 P1 P2 P3} {
        set c $cx($n)
        vw m3 [expr {$c - 4.1}] $ypc -25.6 0.3; via3 [expr {$c - 4.1}] $ypc
        vw m3 [expr {$c + 8.0}] $ysl -25.6 0.3; via3 [expr {$c + 8.0}] $ysl
        foreach {d name} [list -1.9 inp$i 1.9 inn$i] {port [expr {$c + $d}] $ypin $name}
        incr i
    }
    set k 0
    foreach n {L0 L1 L2 L3 L4 L5 L6} {port [expr {$cx($n) - 4.45}] $ypin dec$k; incr k}

    # clock drivers under the middle latch, lclk straight up into its clock spine
    set xd $cx(L3)
    set yd -29.6
    box values [u $xd] [u $yd] [u $xd] [u $yd]
    getcell driver child 0 0
    identify Xdrv
    vw m3 $xd $ylc [expr {$yd + 1.0}] 0.3
    vw m3 [expr {$xd - 2.2}] $ypc [expr {$yd + 1.0}] 0.3; via3 [expr {$xd - 2.2}] $ypc
    port [expr {$xd - 1.0}] $ypin clk [expr {$yd + 1.0}]
    foreach dx {-9.0 7.3} {
        set xs [expr {$xd + $dx}]
        vw m3 $xs [expr {$yd + 0.1}] -25.4 0.3
        foreach y [list [expr {$yd + 0.1}] -25.4] {via2 $xs $y; via1 $xs $y}
    }

    # supplies: vdda straps at the row ends feed the shields and the line under the drivers
    set yv [expr {$yd - 12.75}]
    rect m1 -1.6 -0.2 0 0.6
    rect m1 $width -0.2 [expr {$width + 1.6}] 0.6
    hw m4 $yv -1.5 [expr {$width + 1.5}] 1.2
    foreach xs [list -1.0 [expr {$width + 1.0}]] {
        vw m3 $xs $yv $yt 1.0
        via1 $xs 0.2; via2 $xs 0.2
        foreach y [list $ys $yt $yv] {via3 $xs $y}
    }
    foreach dx {-8.23 -3.71 3.03 6.07} {via3 [expr {$xd + $dx}] $yv}
    box values [u 0] [u $yv] [u 0] [u $yv]
    label vdda c m4
    pad m1 [expr {$cx(L3) + 5.0}] -25.4 0.3 0.3
    box values [u [expr {$cx(L3) + 5.0}]] [u -25.4] [u [expr {$cx(L3) + 5.0}]] [u -25.4]
    label vss c m1
    box values [u [expr {$cx(P0) + 8.0}]] [u $ysl] [u [expr {$cx(P0) + 8.0}]] [u $ysl]
    label slow c m4
}

# bank port: an m3 stub from the cell above down to y, labelled
proc port {x y name {ytop -25.6}} {
    vw m3 $x $y $ytop 0.3
    pad m3 $x $y 0.3 0.4
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c m3
}

file mkdir build/layout
cd build/layout
latch
preamp
driver
bank
select top cell
writeall force
gds write bank.gds
quit -noprompt
