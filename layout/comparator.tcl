load comparator
box 0 0 0 0

proc area {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer y x1 x2 {half 0.19}} {
    area $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {half 0.115}} {
    area $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc via1 {x y} {
    box [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

proc via2 {x y} {
    box [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
}

proc place {name type w l nf x y contacts {orient {}}} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l $l nf $nf guard 0 {*}$contacts]
    getcell $cell {*}$orient child 0 0 parent ${x}um ${y}um
    identify $name
}

# tap strip with its m1 rail
proc tap {diff contact x1 y1 x2 y2} {
    area $diff $x1 $y1 $x2 $y2
    area locali [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
    area $contact [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    area mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    area metal1 $x1 $y1 $x2 $y2
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# rows and channels, N diffusion bottoms at y = 0
# Gate via stacks sit at the CK track height, except under the CK track itself.
set ptop 4.9
set ck 2.4
proc stacky {x} {
    expr {abs($x) < 4.5 ? 2.95 : 2.4}
}
for {set k 0} {$k < 6} {incr k} {
    lappend track(A) [expr {-0.55 - 0.75 * $k}]
    lappend track(C) [expr {$ptop + 0.55 + 0.75 * $k}]
}
set vssrail [list [expr {[lindex $track(A) end] - 0.95}] [expr {[lindex $track(A) end] - 0.45}]]
set vddrail [list [expr {[lindex $track(C) end] + 0.45}] [expr {[lindex $track(C) end] + 0.95}]]

# main rows, mirrored about x = 0: name, w, l, x, left and right diffusion nets, gate net
set nrow {
    xdn_n1 1.26 0.15 -12.5 dnn dn1 OUTN
    xdn_n2 1.26 0.15 -11.5 dn1 dn2 xnl
    xdn_n3 1.26 0.15 -10.5 dn2 VSS xph
    xxph_n 0.84 0.15 -9.5 xph VSS xpl
    xon_n 1 0.15 -8.5 OUTN VSS lp
    xlp_n2 0.84 0.15 -7.5 lp lps ln
    xlp_n1 0.84 0.15 -6.5 lps VSS xp
    xxpl_n 1.68 0.15 -5.5 VSS xpl xp
    xtail_0 2 0.15 -3.5 VSS tail CK
    xtail_1 2 0.15 -2.5 tail VSS CK
    xlat_np2 2 0.15 -1.5 dp xp xn
    xlat_np1 2 0.15 -0.5 dp xp xn
    xlat_nn1 2 0.15 0.5 xn dn xp
    xlat_nn2 2 0.15 1.5 xn dn xp
    xtail_2 2 0.15 2.5 VSS tail CK
    xtail_3 2 0.15 3.5 tail VSS CK
    xxnl_n 1.68 0.15 5.5 xnl VSS xn
    xln_n1 0.84 0.15 6.5 VSS lns xn
    xln_n2 0.84 0.15 7.5 lns ln lp
    xop_n 1 0.15 8.5 VSS OUTP ln
    xxnh_n 0.84 0.15 9.5 VSS xnh xnl
    xup_n3 1.26 0.15 10.5 VSS up2 xnh
    xup_n2 1.26 0.15 11.5 up2 up1 xpl
    xup_n1 1.26 0.15 12.5 up1 upn OUTP
    xrd_n1 1.5 0.15 13.5 rd rds upn
    xrd_n2 1.5 0.15 14.5 rds VSS dnn
    xdl1_n 0.42 0.25 15.55 rdd VSS rd
    xdl2_n 0.75 0.15 16.6 VSS RDY rdd
}
set prow {
    xdn_p1 0.84 0.15 -12.5 dnn VDD OUTN
    xdn_p2 0.84 0.15 -11.5 VDD dnn xnl
    xdn_p3 0.84 0.15 -10.5 dnn VDD xph
    xxph_p 0.84 0.15 -9.5 xph VDD xpl
    xon_p 2 0.15 -8.5 OUTN VDD lp
    xlp_p2 0.42 0.15 -7.5 VDD lp ln
    xlp_p1 1.26 0.15 -6.5 lp VDD xp
    xxpl_p 0.84 0.15 -5.5 VDD xpl xp
    xpre_tail_0 2 0.15 -4.5 VDD tail CK
    xpre_dp 1.5 0.15 -3.5 VDD dp CK
    xpre_xp 0.5 0.15 -2.5 VDD xp CK
    xlat_pp2 0.5 0.15 -1.5 VDD xp xn
    xlat_pp1 0.5 0.15 -0.5 VDD xp xn
    xlat_pn1 0.5 0.15 0.5 xn VDD xp
    xlat_pn2 0.5 0.15 1.5 xn VDD xp
    xpre_xn 0.5 0.15 2.5 xn VDD CK
    xpre_dn 1.5 0.15 3.5 dn VDD CK
    xpre_tail_1 2 0.15 4.5 tail VDD CK
    xxnl_p 0.84 0.15 5.5 xnl VDD xn
    xln_p1 1.26 0.15 6.5 VDD ln xn
    xln_p2 0.42 0.15 7.5 ln VDD lp
    xop_p 2 0.15 8.5 VDD OUTP ln
    xxnh_p 0.84 0.15 9.5 VDD xnh xnl
    xup_p3 0.84 0.15 10.5 VDD upn xnh
    xup_p2 0.84 0.15 11.5 upn VDD xpl
    xup_p1 0.84 0.15 12.5 VDD upn OUTP
    xrd_p1 1.26 0.15 13.5 VDD rd upn
    xrd_p2 1.26 0.15 14.5 rd VDD dnn
    xdl1_p 0.84 0.25 15.55 rdd VDD rd
    xdl2_p 1.5 0.15 16.6 VDD RDY rdd
}

# track of each net in channels A and C
# xp and xn share an A track on their own sides and cross over in C near the centre. The tail
# is split in C into two pieces at the sides, because a tail track through that crossing coupled
# the tail edge into one side only.
array set use {
    A,dn 0 A,dn1 0 A,dp 0 A,ln 0 A,lp 0 A,rd 0 A,RDY 0 A,up1 0 A,xnh 0 A,xph 0 A,OUTN 1 A,OUTP 1
    A,rdd 1 A,rds 1 A,xn 1 A,xp 1 A,dn2 2 A,lns 2 A,lps 2 A,tail 2 A,up2 2 A,upn 2 A,dnn 3 A,xnl 4
    A,xpl 5
    C,dn 0 C,dp 0 C,rd 0 C,RDY 0 C,tail 0 C,xnh 0 C,xph 0 C,OUTN 1 C,OUTP 1 C,rdd 1
    C,xp 1 C,dnn 2 C,upn 2 C,xn 2 C,xnl 2 C,xpl 2
}

# m3 columns: net, x and the levels that each one joins
# Every gate except CK is reached from its column through a via stack at the stack row (B).
set columns {
    dp -3.5 {Q A C}
    dn 3.5 {Q A C}
    tail -4.5 {Q A C}
    tail 4.5 {Q A C}
    xp -6.5 {A B}
    xp -5.5 {A B}
    xp -2.5 {A C}
    xp 0.5 {B C}
    xp 1.5 {B C}
    xn 6.5 {A B}
    xn 5.5 {A B}
    xn 2.5 {A C}
    xn -0.5 {B C}
    xn -1.5 {B C}
    lp -8.5 {A B C}
    lp 7.5 {B C}
    ln 8.5 {A B C}
    ln -7.5 {B C}
    OUTN -12.5 {A B C}
    OUTP 12.5 {A B C}
    xph -10.5 {A B C}
    xnh 10.5 {A B C}
    xpl -9.5 {A B C}
    xpl 11.5 {A B}
    xnl 9.5 {A B C}
    xnl -11.5 {A B}
    dnn -13.3 {A C}
    dnn 14.5 {A B}
    upn 13.5 {A B C}
    rd 15.55 {A B C}
    rdd 16.6 {A B C}
    RDY 17.4 {A C}
}

# lp and ln cross the cell in C as a twisted pair on tracks 3 and 4, lp on 3 left of the centre.
set twist 3
# xp's C stubs and columns run on as dead ends to the height of xn's track, so both see the same metal.
set deadend(xp) [lindex $track(C) $use(C,xn)]

proc trackof {ch net x} {
    global track use twist
    if {$ch eq "C" && ($net eq "lp" || $net eq "ln")} {
        return [lindex $track(C) [expr {$twist + (($net eq "lp") == ($x > 0))}]]
    }
    return [lindex $track($ch) $use($ch,$net)]
}

proc piece {ch y net x} {
    if {$ch eq "C" && $net eq "tail"} {
        return "$y,$net,[expr {$x > 0}]"
    }
    return "$y,$net"
}

# place the rows and collect the terminals
foreach {name w l x left right gate} $nrow {
    place $name nfet $w $l 1 $x [expr {0.5 * $w + 0.155}] {topc 1 botc 0}
    set dx [expr {$l / 2 + 0.145}]
    lappend pins(A) [list $left [expr {$x - $dx}] 0] [list $right [expr {$x + $dx}] 0]
    set gtop($x) [expr {$w + 0.275}]
    lappend pins(B) [list $gate $x]
}
foreach {name w l x left right gate} $prow {
    place $name pfet $w $l 1 $x [expr {$ptop - 0.5 * $w - 0.18}] {topc 0 botc 1}
    set dx [expr {$l / 2 + 0.145}]
    lappend pins(C) [list $left [expr {$x - $dx}] $ptop] [list $right [expr {$x + $dx}] $ptop]
    set gbot($x) [expr {$ptop - $w - 0.32}]
    if {![info exists gtop($x)]} {
        lappend pins(B) [list $gate $x]
    }
}

# diffusion stubs down to channel A and up to channel C, supplies straight to their rails
foreach {ch rail} [list A [lindex $vssrail 1] C [lindex $vddrail 0]] {
    foreach pin $pins($ch) {
        lassign $pin net x y
        if {$net eq "VSS" || $net eq "VDD"} {
            vwire metal1 $x $y $rail
        } else {
            set ty [trackof $ch $net $x]
            set end [expr {$ty + ($ch eq "A" ? -0.13 : 0.13)}]
            if {$ch eq "C" && [info exists deadend($net)]} {
                set end [expr {$deadend($net) + 0.13}]
            }
            vwire metal1 $x $y $end
            via1 $x $ty
            lappend span([piece $ch $ty $net $x]) $x
        }
    }
}

# gate lines between the rows, CK on its own track
foreach x [lsort -real -unique [concat [array names gtop] [array names gbot]]] {
    set y1 [expr {[info exists gtop($x)] ? $gtop($x) : $ck}]
    vwire metal1 $x $y1 $gbot($x)
}
foreach pin $pins(B) {
    lassign $pin net x
    if {$net eq "CK"} {
        via1 $x $ck
        lappend ckspan $x
    } else {
        via1 $x [stacky $x]
    }
}
hwire metal2 $ck [tcl::mathfunc::min {*}$ckspan] [tcl::mathfunc::max {*}$ckspan]

# input cross-quad: A devices on INP and dp, B devices on INN and dn, two fingers each
# Rows are offset by a shift so that drain stubs of the two rows never share a column.
set pitch 2.3
set shift 0.5
set base [lindex $vssrail 0]
set ytop [expr {$base - 3.035}]
set ybot [expr {$base - 9.455}]
set qtrack(hi) [expr {$base - 5.2}]
set qtrack(dp) [expr {$base - 5.9}]
set qtrack(dn) [expr {$base - 6.6}]
set qtrack(lo) [expr {$base - 7.3}]
set gtrack(top) [list [expr {$base - 0.95}] [expr {$base - 0.4}]]
set gtrack(bot) [list [expr {$base - 11.55}] [expr {$base - 12.1}]]
set qrail [list [expr {$base - 12.95}] [expr {$base - 12.45}]]
set quad {
    top -1.5 dummy VSS VSS
    top -0.5 xin_p1 INP dp
    top 0.5 xin_n1 INN dn
    top 1.5 dummy VSS VSS
    bot -1.5 dummy VSS VSS
    bot -0.5 xin_n2 INN dn
    bot 0.5 xin_p2 INP dp
    bot 1.5 dummy VSS VSS
}
set k 0
foreach {row slot name gate drain} $quad {
    if {$row eq "top"} {
        set x [expr {$slot * $pitch + $shift}]
        place q$k nfet 3 0.5 2 $x $ytop {topc 1 botc 0}
        set edge [expr {$ytop - 1.655}]
        set pad [expr {$ytop + 1.62}]
        set dir -1
        set source hi
        set rail [lindex $vssrail 0]
    } else {
        set x [expr {$slot * $pitch - $shift}]
        place q$k nfet 3 0.5 2 $x $ybot {topc 1 botc 0} v
        set edge [expr {$ybot + 1.655}]
        set pad [expr {$ybot - 1.62}]
        set dir 1
        set source lo
        set rail [lindex $qrail 1]
    }
    hwire metal1 $pad [expr {$x - 0.625}] [expr {$x + 0.625}] 0.115
    if {$name eq "dummy"} {
        set out [expr {$x + ($slot < 0 ? -1.2 : 1.2)}]
        set bar [expr {$edge + $dir * 0.115}]
        hwire metal1 $bar [expr {$x - 0.905}] [expr {$x + 0.905}] 0.115
        hwire metal1 $bar $x $out 0.115
        hwire metal1 $pad $x $out 0.115
        vwire metal1 $out $bar $rail
    } else {
        foreach dx {-0.79 0.79} {
            vwire metal1 [expr {$x + $dx}] $edge [expr {$qtrack($source) - $dir * 0.13}]
            via1 [expr {$x + $dx}] $qtrack($source)
            lappend qspan($source) [expr {$x + $dx}]
        }
        vwire metal1 $x $edge [expr {$qtrack($drain) - $dir * 0.13}]
        via1 $x $qtrack($drain)
        set gy [lindex $gtrack($row) [expr {$gate eq ($row eq "top" ? "INP" : "INN") ? 0 : 1}]]
        vwire metal1 $x $pad [expr {$gy + $dir * 0.13}]
        via1 $x $gy
        lappend gspan($gate) [list $x $gy]
    }
    incr k
}

# quad tracks: dp and dn run the same length
foreach source {hi lo} {
    hwire metal2 $qtrack($source) [tcl::mathfunc::min -4.5 {*}$qspan($source)] [tcl::mathfunc::max 4.5 {*}$qspan($source)]
}
hwire metal2 $qtrack(dp) -3.5 3.5
hwire metal2 $qtrack(dn) -3.5 3.5

# input columns at the quad sides
foreach {net x} {INP -5.5 INN 5.5} {
    set ys {}
    foreach pin $gspan($net) {
        lassign $pin gx gy
        hwire metal2 $gy $gx $x
        via2 $x $gy
        lappend ys $gy
    }
    vwire metal3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.15
    pin $net metal3 $x [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2}]
}

# m3 columns and the tracks they land on
foreach {net x levels} $columns {
    set ys {}
    foreach level $levels {
        switch $level {
            Q {
                if {$net eq "tail"} {
                    via2 $x $qtrack(hi)
                    via2 $x $qtrack(lo)
                    lappend ys $qtrack(lo)
                } else {
                    via2 $x $qtrack($net)
                    lappend ys $qtrack(dn)
                }
            }
            B {
                via2 $x [stacky $x]
                lappend ys [stacky $x]
            }
            default {
                set y [trackof $level $net $x]
                via2 $x $y
                lappend span([piece $level $y $net $x]) $x
                lappend ys $y
                if {$level eq "C" && [info exists deadend($net)]} {
                    lappend ys $deadend($net)
                }
            }
        }
    }
    vwire metal3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.15
    set column($net) $x
}

# twist: lp jogs up on m3 at the centre, ln steps over it on m4
set low [lindex $track(C) $twist]
set high [lindex $track(C) [expr {$twist + 1}]]
via2 0 $low
via2 0 $high
vwire metal3 0 $low $high 0.15
lappend span($low,lp) 0
lappend span($high,lp) 0
foreach {x y} [list -0.8 $high 0.8 $low] {
    via2 $x $y
    area metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    box [expr {$x - 0.16}]um [expr {$y - 0.16}]um [expr {$x + 0.16}]um [expr {$y + 0.16}]um
    sky130::via3_draw
}
hwire metal4 $high -0.8 0.8 0.2
vwire metal4 0.8 $low $high 0.2
lappend span($high,ln) -0.8
lappend span($low,ln) 0.8

foreach key [array names span] {
    lassign [split $key ,] y
    hwire metal2 $y [tcl::mathfunc::min {*}$span($key)] [tcl::mathfunc::max {*}$span($key)]
}

# supply rails, taps and the well
set xl -14.0
set xr 18.1
tap psubdiff psubdiffcont $xl [lindex $vssrail 0] $xr [lindex $vssrail 1]
tap nsubdiff nsubdiffcont $xl [lindex $vddrail 0] $xr [lindex $vddrail 1]
area nwell [expr {$xl - 0.2}] [expr {$ptop - 2.2}] [expr {$xr + 0.2}] [expr {[lindex $vddrail 1] + 0.2}]
tap psubdiff psubdiffcont -7.0 [lindex $qrail 0] 7.0 [lindex $qrail 1]
foreach x {-6.6 6.6} {
    vwire metal1 $x [lindex $qrail 1] [lindex $vssrail 0] 0.2
}

# ports
pin VDD metal1 0 [expr {([lindex $vddrail 0] + [lindex $vddrail 1]) / 2}]
pin VSS metal1 0 [expr {([lindex $vssrail 0] + [lindex $vssrail 1]) / 2}]
pin CK metal2 0 $ck
foreach net {OUTP OUTN RDY} {
    pin $net metal3 $column($net) 1.0
}

select top cell
port renumber
gds write comparator.gds
quit -noprompt
