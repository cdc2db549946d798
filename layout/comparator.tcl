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
set track(A) {-0.5 -1.05 -1.6}
set track(B) {2.75 3.3 3.85 4.4 4.95 5.5 6.05 6.6}
set track(C) {9.9}
set ptop 9.4
set vssrail {-2.45 -1.95}
set vddrail {10.45 10.95}

# main rows: name, w, l, x, left and right diffusion nets, gate net
set nrow {
    xdn_n1 1.26 0.15 -12.65 dnn dn1 OUTN
    xdn_n2 1.26 0.15 -11.55 dn1 dn2 xnl
    xdn_n3 1.26 0.15 -10.45 dn2 VSS xph
    xxph_n 0.42 0.15 -9.35 xph VSS xpl
    xxpl_n 0.84 0.15 -8.25 xpl VSS xp
    xon_n 1 0.15 -7.15 OUTN VSS lp
    xlp_n1 0.84 0.15 -6.05 VSS lps xp
    xlp_n2 0.84 0.15 -4.95 lps lp ln
    xlat_np 1.5 0.15 -2.75 dp xp xn
    xtail_0 2 0.15 -1.65 VSS tail CK
    xtail_1 2 0.15 -0.55 tail VSS CK
    xtail_2 2 0.15 0.55 VSS tail CK
    xtail_3 2 0.15 1.65 tail VSS CK
    xlat_nn 1.5 0.15 2.75 xn dn xp
    xln_n2 0.84 0.15 4.95 ln lns lp
    xln_n1 0.84 0.15 6.05 lns VSS xn
    xop_n 1 0.15 7.15 VSS OUTP ln
    xxnl_n 0.84 0.15 8.25 VSS xnl xn
    xxnh_n 0.42 0.15 9.35 VSS xnh xnl
    xup_n1 1.26 0.15 10.45 upn up1 OUTP
    xup_n2 1.26 0.15 11.55 up1 up2 xpl
    xup_n3 1.26 0.15 12.65 up2 VSS xnh
    xrd_n1 1 0.15 13.75 rd rds upn
    xrd_n2 1 0.15 14.85 rds VSS dnn
    xdl1_n 0.42 0.25 15.95 rdd VSS rd
    xdl2_n 0.75 0.15 17.05 VSS RDY rdd
}
set prow {
    xdn_p1 0.84 0.15 -12.65 VDD dnn OUTN
    xdn_p2 0.84 0.15 -11.55 dnn VDD xnl
    xdn_p3 0.84 0.15 -10.45 VDD dnn xph
    xxph_p 0.42 0.15 -9.35 xph VDD xpl
    xxpl_p 0.42 0.15 -8.25 xpl VDD xp
    xon_p 2 0.15 -7.15 OUTN VDD lp
    xlp_p1 0.84 0.15 -6.05 VDD lp xp
    xlp_p2 0.42 0.15 -4.95 lp VDD ln
    xpre_dp 1 0.15 -3.85 VDD dp CK
    xlat_pp 1 0.15 -2.75 VDD xp xn
    xpre_xp 0.5 0.15 -1.65 VDD xp CK
    xpre_tail_0 1.5 0.15 -0.55 VDD tail CK
    xpre_tail_1 1.5 0.15 0.55 tail VDD CK
    xpre_xn 0.5 0.15 1.65 xn VDD CK
    xlat_pn 1 0.15 2.75 xn VDD xp
    xpre_dn 1 0.15 3.85 dn VDD CK
    xln_p2 0.42 0.15 4.95 VDD ln lp
    xln_p1 0.84 0.15 6.05 ln VDD xn
    xop_p 2 0.15 7.15 VDD OUTP ln
    xxnl_p 0.42 0.15 8.25 VDD xnl xn
    xxnh_p 0.42 0.15 9.35 VDD xnh xnl
    xup_p1 0.84 0.15 10.45 VDD upn OUTP
    xup_p2 0.84 0.15 11.55 upn VDD xpl
    xup_p3 0.84 0.15 12.65 VDD upn xnh
    xrd_p1 0.84 0.15 13.75 VDD rd upn
    xrd_p2 0.84 0.15 14.85 rd VDD dnn
    xdl1_p 0.84 0.25 15.95 rdd VDD rd
    xdl2_p 1.5 0.15 17.05 VDD RDY rdd
}

# track of each net in each channel
array set use {
    A,dp 0 A,dn 0 A,tail 0 A,lps 0 A,lns 0 A,OUTN 0 A,OUTP 0 A,xpl 0 A,xnl 0 A,xph 0 A,xnh 0
    A,dnn 0 A,dn2 0 A,up1 0 A,rd 0 A,rdd 0 A,RDY 0
    A,xp 1 A,xn 1 A,lp 1 A,ln 1 A,dn1 1 A,upn 1 A,rds 1 A,up2 2
    B,dnn 0 B,rdd 0 B,OUTN 1 B,ln 1 B,xnh 1 B,rd 1 B,xnl 2 B,upn 2
    B,xph 3 B,xp 3 B,OUTP 3 B,xpl 4 B,lp 5 B,CK 6 B,xn 7
}
foreach net {dnn xpl OUTN lp dp xp tail xn dn ln OUTP xnl xnh upn rd rdd RDY xph} {
    set use(C,$net) 0
}

# m3 column of every net that leaves its channel
array set column {
    dp -3.3 dn 3.3 tail 0 xp -2.53 xn 2.53 lp -4.73 ln 4.73 OUTN -7.37 OUTP 7.37
    xpl -8.47 xnl 8.47 xph -9.57 xnh 9.57 dnn -12.87 upn 12.87 rd 13.97 rdd 15.68 RDY 17.27
}

# place the rows and collect the terminals
foreach {name w l x left right gate} $nrow {
    place $name nfet $w $l 1 $x [expr {0.5 * $w + 0.155}] {topc 1 botc 0}
    set dx [expr {$l / 2 + 0.145}]
    lappend pins(A) [list $left [expr {$x - $dx}] 0] [list $right [expr {$x + $dx}] 0]
    set gtop($x) [expr {$w + 0.39}]
    lappend pins(B) [list $gate $x]
}
foreach {name w l x left right gate} $prow {
    place $name pfet $w $l 1 $x [expr {$ptop - 0.5 * $w - 0.18}] {topc 0 botc 1}
    set dx [expr {$l / 2 + 0.145}]
    lappend pins(C) [list $left [expr {$x - $dx}] $ptop] [list $right [expr {$x + $dx}] $ptop]
    set gbot($x) [expr {$ptop - $w - 0.435}]
    if {![info exists gtop($x)]} {
        lappend pins(B) [list $gate $x]
    }
}

# diffusion stubs down to channel A and up to channel C, rails for the supplies
foreach {ch rail} [list A [lindex $vssrail 1] C [lindex $vddrail 0]] {
    foreach pin $pins($ch) {
        lassign $pin net x y
        if {$net eq "VSS" || $net eq "VDD"} {
            vwire metal1 $x $y $rail
        } else {
            set ty [lindex $track($ch) $use($ch,$net)]
            vwire metal1 $x $y [expr {$ty + ($ch eq "A" ? -0.13 : 0.13)}]
            via1 $x $ty
            lappend span($ch,$net) $x
        }
    }
}

# gate lines across channel B, N pad to P pad
foreach x [lsort -real -unique [concat [array names gtop] [array names gbot]]] {
    set y1 [expr {[info exists gtop($x)] ? $gtop($x) : [lindex $track(B) $use(B,CK)]}]
    vwire metal1 $x $y1 $gbot($x)
}
foreach pin $pins(B) {
    lassign $pin net x
    via1 $x [lindex $track(B) $use(B,$net)]
    lappend span(B,$net) $x
}

# tracks, with the m3 columns that tie the channels together
foreach key [array names span] {
    lassign [split $key ,] ch net
    set ty [lindex $track($ch) $use($ch,$net)]
    set xs $span($key)
    if {[info exists column($net)]} {
        lappend xs $column($net)
        via2 $column($net) $ty
        lappend reach($net) $ty
    }
    hwire metal2 $ty [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# supply rails and taps
set xl -13.6
set xr 18.0
tap psubdiff psubdiffcont $xl {*}[lindex $vssrail 0] $xr [lindex $vssrail 1]
tap nsubdiff nsubdiffcont $xl [lindex $vddrail 0] $xr [lindex $vddrail 1]
area nwell [expr {$xl - 0.2}] [expr {$ptop - 2.3}] [expr {$xr + 0.2}] [expr {[lindex $vddrail 1] + 0.2}]

# input cross-quad: A devices on INP and dp, B devices on INN and dn, two fingers each
# Rows are offset by a shift so that drain stubs of the two rows never share a column.
set pitch 2.3
set shift 0.5
set ytop -5.485
set ybot -11.355
set qtrack(hi) -7.6
set qtrack(dp) -8.15
set qtrack(dn) -8.7
set qtrack(lo) -9.25
set gtrack(top) {-3.4 -2.85}
set gtrack(bot) {-13.45 -14.0}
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
        set rail -14.35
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

# quad tracks: dp and dn run the same length and leave on opposite sides
foreach source {hi lo} {
    hwire metal2 $qtrack($source) [tcl::mathfunc::min 0 {*}$qspan($source)] [tcl::mathfunc::max 0 {*}$qspan($source)]
    via2 0 $qtrack($source)
}
foreach net {dp dn} {
    hwire metal2 $qtrack($net) -3.3 3.3
    via2 $column($net) $qtrack($net)
}
lappend reach(dp) $qtrack(dn)
lappend reach(dn) $qtrack(dn)
lappend reach(tail) $qtrack(lo)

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

# m3 columns
foreach net [array names reach] {
    vwire metal3 $column($net) [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)] 0.15
}

# quad tap and its tie to the main rail
tap psubdiff psubdiffcont -7.0 -14.85 7.0 -14.35
foreach x {-6.6 6.6} {
    vwire metal1 $x -14.35 [lindex $vssrail 0] 0.2
}

# ports
pin VDD metal1 0 [expr {([lindex $vddrail 0] + [lindex $vddrail 1]) / 2}]
pin VSS metal1 0 [expr {([lindex $vssrail 0] + [lindex $vssrail 1]) / 2}]
pin CK metal2 0 [lindex $track(B) $use(B,CK)]
set mid [lindex $track(B) 0]
foreach net {OUTP OUTN RDY} {
    pin $net metal3 $column($net) $mid
}

select top cell
port renumber
gds write comparator.gds
quit -noprompt
