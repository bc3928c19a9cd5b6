# ==========================================================================
# core.tcl -- drawn core, DVCC, TA, bias and R
# ==========================================================================

set top core
set ports {y1 y2 vcm xs pd x zp zm to vbn rdy rdyb vdd vss}

# Stale .mag files are deleted first, because Magic reads them back.
file mkdir build/layout
cd build/layout
foreach f [glob -nocomplain *.mag *.ext *.gds] { file delete $f }
load $top -silent
snap internal

set X      0.0
set row    0
set pins   {}
set shapes {}

# -- Placement -----------------------------------------------------------

# Row 2 is placed far above row 1 and moved down once its channel's height is known.
proc row {} {
    incr ::row; set ::X 0.0; set ::last ""
    set ::base($::row) [expr {($::row - 1) * 2000.0}]
    set ::cells($::row) {}
    set ::ymin($::row) 1e9; set ::ymax($::row) -1e9
}
proc extent {y1 y2} {
    if {$y1 < $::ymin($::row)} { set ::ymin($::row) $y1 }
    if {$y2 > $::ymax($::row)} { set ::ymax($::row) $y2 }
}
proc place {type name args} {
    box [q $::X]um [q $::base($::row)]um [q $::X]um [q $::base($::row)]um
    magic::gencell sg13g2::$type $name {*}$args
    lappend ::cells($::row) $name
    set bb [bbox $name]
    set ::xc($name) [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
    extent [lindex $bb 1] [expr {[lindex $bb 3] + 0.6}]
    return $bb
}

# grid, paint, deferred shapes
proc q {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc draw {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}
proc rect {layer x1 y1 x2 y2} {
    lappend ::shapes [list $layer $x1 $y1 $x2 $y2 $::row]
    extent $y1 $y2
}
proc via {layer x y {h 0.15}} { rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
# Metal2 to Metal4 stack
proc stack {x y} {
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.45}]
    foreach v {via2 via3} { rect $v [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}] }
}
proc pin {net layer x y} { lappend ::pins [list $net $layer [q $x] [q $y] $::row] }
proc bbox {name} { select cell $name; return [box values] }

# space before a device
set last ""
proc space {kind} {
    set a $::last; set ::last $kind
    if {$a eq ""} { return }
    if {$a eq $kind} {
        set g [expr {[string match p:* $kind] ? 0.0 : [string match n $kind] ? 0.6 : 1.0}]
    } elseif {[string match p:* $a] && [string match p:* $kind]} {
        set g 2.5
    } else {
        set g 2.0
    }
    set ::X [expr {$::X + $g}]
}

# -- Devices -------------------------------------------------------------

# MOS finger in guard ring
# Gate contacts are drawn at both ends, although only the top one is used, because with the top
# one alone the ring comes too close to the gate's far end (pSD.i, pSD.j).
proc mos {name type w l d g s b} {
    space [expr {$type eq "sg13_hv_pmos" ? "p:$b" : "n"}]
    # On narrow short devices (0.5u/0.4u) the stripes' own via pads would come within 0.19 um of
    # the gate pads' Metal2 (M2.b), so each stripe takes its via on widened Metal1 instead.
    set side [expr {$w < 0.6 && $l < 0.45}]
    set sv [expr {$side ? 0 : 100}]
    lassign [place $type $name w $w l $l nf 1 guard 1 topc 1 botc 1 viasrc $sv viadrn $sv] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]; set cy [expr {($y1 + $y2) / 2.0}]
    set o [expr {$l / 2.0 + 0.24}]

    # drain and source
    if {$side} {
        pin $d m2 [expr {$cx - $l / 2.0 - 0.27}] $cy
        pin $s m2 [expr {$cx + $l / 2.0 + 0.27}] $cy
    } else {
        pin $d m2 [expr {$cx - $o}] $cy
        pin $s m2 [expr {$cx + $o}] $cy
    }
    foreach k {-1 1} {
        set sx [expr {$cx + $k * ($l / 2.0 + 0.19)}]
        if {$side} {
            rect metal1 [expr {min($sx + $k * 0.25, $sx - $k * 0.15)}] [expr {$cy - 0.18}] \
                        [expr {max($sx + $k * 0.25, $sx - $k * 0.15)}] [expr {$cy + 0.18}]
            via via1 [expr {$sx + $k * 0.08}] $cy
        } elseif {$w < 0.5} {
            # A stripe under 0.5 um holds too little Metal1 for M1.d, so it is padded outward.
            rect metal1 [expr {min($sx + $k * 0.25, $sx - $k * 0.05)}] [expr {$cy - 0.2}] \
                        [expr {max($sx + $k * 0.25, $sx - $k * 0.05)}] [expr {$cy + 0.2}]
        }
    }

    # gate contact and pin
    set gy [expr {$cy + $w / 2.0 + 0.22}]
    # Under 1 um of length the pads' Metal2 is below its minimum area and is lengthened.
    if {$l < 1.0} {
        set hw [expr {max($l / 2.0 - 0.11, 0.13)}]
        rect metal2 [expr {$cx - 0.1}] [expr {$gy - 0.15}] [expr {$cx + 0.1}] [expr {$gy + 0.6}]
        set py [expr {$cy - $w / 2.0 - 0.22}]
        rect metal2 [expr {$cx - $hw}] [expr {$py - 0.6}] [expr {$cx + $hw}] [expr {$py + 0.1}]
    }
    stack $cx $gy
    pin $g m4 $cx $gy

    # body from the ring's corner
    set bx [expr {$cx - $l / 2.0 - 0.8}]; set by [expr {$cy - $w / 2.0 - 0.59}]
    via via1 $bx $by
    pin $b m2 $bx $by
    set ::X $x2
}

# rppd as series units
proc res {name l a b {n 1}} {
    set lu [expr {double($l) / $n}]
    set heads {}
    for {set k 1} {$k <= $n} {incr k} {
        set nm [expr {$n == 1 ? $name : "${name}_$k"}]
        space r
        lassign [place rppd $nm w 1 l $lu bar 0 guard 0] x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]; set cy [expr {($y1 + $y2) / 2.0}]
        lappend heads [list $cx [expr {$y2 - 0.15}] [expr {$y1 + 0.15}]]
        set ::X $x2
    }

    # joins at alternating ends
    for {set k 0} {$k < $n - 1} {incr k} {
        lassign [lindex $heads $k] xa ta ba
        lassign [lindex $heads [expr {$k + 1}]] xb tb bb
        set y [expr {$k % 2 == 0 ? $ba : $ta}]
        rect metal2 [expr {$xa - 0.43}] [expr {$y - 0.185}] [expr {$xb + 0.43}] [expr {$y + 0.185}]
    }

    # end terminals
    lassign [lindex $heads 0] xa ta ba
    stack $xa $ta
    pin $a m4 $xa $ta
    lassign [lindex $heads end] xb tb bb
    if {$n % 2 == 1} {
        pin $b m2 $xb $bb
    } else {
        stack $xb $tb
        pin $b m4 $xb $tb
    }
}

# MIM with plates on Metal4
proc mim {name w l top bot} {
    space c
    lassign [place cap_cmim $name w $w l $l] x1 y1 x2 y2
    set cy [expr {($y1 + $y2) / 2.0}]

    # top plate to Metal5 island
    rect metal6 [expr {$x2 - 2.5}] [expr {$cy - 0.9}] [expr {$x2 + 2.9}] [expr {$cy + 0.9}]
    rect via5   [expr {$x2 + 1.35}] [expr {$cy - 0.5}] [expr {$x2 + 2.35}] [expr {$cy + 0.5}]
    rect metal5 [expr {$x2 + 1.2}] [expr {$cy - 1.6}] [expr {$x2 + 2.5}] [expr {$cy + 0.75}]
    via via4 [expr {$x2 + 1.85}] [expr {$cy - 1.3}]
    pin $top m4 [expr {$x2 + 1.85}] [expr {$cy - 1.3}]

    # bottom plate tab
    rect metal5 [expr {$x1 + 0.3}] [expr {$y1 - 1.0}] [expr {$x1 + 1.3}] [expr {$y1 + 0.3}]
    via via4 [expr {$x1 + 0.8}] [expr {$y1 - 0.6}]
    pin $bot m4 [expr {$x1 + 0.8}] [expr {$y1 - 0.6}]
    set ::X [expr {$x2 + 2.9}]
}

proc pmos {name w l d g s {b vdd}} { mos $name sg13_hv_pmos $w $l $d $g $s $b }
proc nmos {name w l d g s {b vss}} { mos $name sg13_hv_nmos $w $l $d $g $s $b }

# centroid of placed devices
proc centroid {args} {
    set sum 0.0; set n 0
    foreach pattern $args {
        foreach name [array names ::xc $pattern] { set sum [expr {$sum + $::xc($name)}]; incr n }
    }
    if {$n == 0} { puts "core.tcl: no device placed as $args"; exit 1 }
    return [format %.2f [expr {$sum / $n}]]
}

# -- Row 1: DVCC ---------------------------------------------------------

# The X loop's chain sits at the row's right end beside the risers, in signal order, to keep
# fa, fg, a, g and x short in the channel.  Child nets carry the prefix d_, t_ or b_.
row

# zm and pdb power-down
pmos d_M38 1 0.4 d_pzd d_pdb vdd
pmos d_M39 0.6 0.4 d_pdb pd vdd

# nb and zm mirror degeneration
# Long units are split in series so that none outgrows the 28 um of the tails.
res d_R10 180 d_snb vss 7
res d_R47 180 d_rpf vss 7
res d_R14 90 d_rx vss 4
res d_R18 90 d_rzp vss 4
res d_R26 90 d_rzr vss 4
res d_R22 45 d_rzi vss 2
res d_R24 45 d_rzo vss 2

# nb mirror about M10
nmos d_dn3 20 1 vss vss vss
nmos d_M14a 20 1 d_sx d_nb d_rx
nmos d_M18a 20 1 d_szp d_nb d_rzp
nmos d_M26a 20 1 d_nzr d_nb d_rzr
nmos d_M10 20 1 d_nb d_nb d_snb
nmos d_M47 20 1 d_pf d_nb d_rpf
nmos d_M26b 20 1 d_nzr d_nb d_rzr
nmos d_M18b 20 1 d_szp d_nb d_rzp
nmos d_M14b 20 1 d_sx d_nb d_rx
nmos d_dn4 20 1 vss vss vss

# zm NMOS mirror, A B B A
nmos d_M22a 2.6 2 d_zms d_zmd d_rzi
nmos d_M24a 2.6 2 d_zmo d_zmd d_rzo
nmos d_M24b 2.6 2 d_zmo d_zmd d_rzo
nmos d_M22b 2.6 2 d_zms d_zmd d_rzi

# power-down switches
nmos d_M36 1 0.45 d_zmd pd vss
nmos d_M37 1 0.45 d_nb pd vss
nmos d_M40 0.5 0.45 d_pdb pd vss

# zm NMOS cascodes
nmos d_M25 8 0.5 d_pzd d_vcn d_nzr
nmos d_M21 8 0.5 d_zmd d_vcn d_zms
nmos d_M23 8 0.5 zm d_vcn d_zmo

# zm PMOS mirror and cascodes
res d_R28 60 vdd d_pzs 3
res d_R30 60 vdd d_pzo 3
pmos d_M28 20 0.7 d_dzd d_pzd d_pzs
pmos d_M30 20 0.7 d_dzo d_pzd d_pzo
pmos d_M27 24 0.5 d_pzd d_vcph d_dzd
pmos d_M29 24 0.5 zm d_vcph d_dzo

# fold source degeneration
res d_R7 55 vdd d_sfa 2
res d_R8 55 vdd d_sfg 2
res d_R48 110 vdd d_spf 4

# tails M5, M6, A B B A
nmos d_M5a 26 16 d_t1 vbn vss
nmos d_M6a 26 16 d_t2 vbn vss
nmos d_M6b 26 16 d_t2 vbn vss
nmos d_M5b 26 16 d_t1 vbn vss

# input pairs, A B C D D C B A
# Both pairs share one centroid, so a gradient moves neither pair's offset.
nmos d_dm1 3.5 0.7 vss vss vss
nmos d_M1a 3.5 0.7 d_fg y1 d_t1
nmos d_M2a 3.5 0.7 d_fa y2 d_t1
nmos d_M3a 3.5 0.7 d_fa xs d_t2
nmos d_M4a 3.5 0.7 d_fg vcm d_t2
nmos d_M4b 3.5 0.7 d_fg vcm d_t2
nmos d_M3b 3.5 0.7 d_fa xs d_t2
nmos d_M2b 3.5 0.7 d_fa y2 d_t1
nmos d_M1b 3.5 0.7 d_fg y1 d_t1
nmos d_dm2 3.5 0.7 vss vss vss

# fold sources on pf
pmos d_dp1 16 2 vdd vdd vdd
pmos d_M7a 16 2 d_fa d_pf d_sfa
pmos d_M8a 16 2 d_fg d_pf d_sfg
pmos d_M48 16 2 d_pf d_pf d_spf
pmos d_M8b 16 2 d_fg d_pf d_sfg
pmos d_M7b 16 2 d_fa d_pf d_sfa
pmos d_dp2 16 2 vdd vdd vdd

# folded cascodes
pmos d_M41 20 0.5 d_a d_vcf d_fa
pmos d_M42 20 0.5 d_g d_vcf d_fg

# load mirror and its degeneration
nmos d_M43 8 0.5 d_a d_vcn d_ma
nmos d_M45 8 0.5 d_g d_vcn d_mg
nmos d_M44 2 0.7 d_ma d_a d_ra
nmos d_M46 2 0.7 d_mg d_a d_rg
res d_R44 150 d_ra vss 6
res d_R46 150 d_rg vss 6

# compensation on g
pmos d_M35 1 0.4 d_g d_pdb vdd
mim d_Cc 7 7 d_g d_cz
res d_Rz 120 d_cz vdd 6

# output copies on g
res d_R11 20 vdd d_px
res d_R15 20 vdd d_pzp
res d_R19 20 vdd d_pzc
pmos d_dp3 8 1 vdd vdd vdd
pmos d_M11 8 1 d_dx d_g d_px
pmos d_M15 8 1 d_dzp d_g d_pzp
pmos d_M19 8 1 d_dzc d_g d_pzc
pmos d_dp4 8 1 vdd vdd vdd
mim d_Cl1 18 18 d_px vdd
mim d_Cl2 18 18 d_pzp vdd
mim d_Cl3 18 18 d_pzc vdd

# output cascodes
# x and zp's NMOS cascodes end the row next to the risers, because x carries the X loop's
# second pole and must stay short.
pmos d_M20 4 0.5 d_zmd d_vcp d_dzc
pmos d_M16 4 0.5 zp d_vcp d_dzp
pmos d_M12 4 0.5 x d_vcp d_dx
nmos d_M13 8 0.5 x d_vcn d_sx
nmos d_M17 8 0.5 zp d_vcn d_szp

# -- Row 2: bias, TA and resistors ---------------------------------------

row

# DVCC cascode bias
# These diodes sit in row 2 beside their resistors so that row 1, and with it x, stays short.
res d_R33 290 vdd d_vcpr 12
res d_R49 296 vdd d_vcfr 12
pmos d_M34 3.5 0.5 d_vcph d_vcp d_vcpr
res d_R34 60 d_vcph d_vcp 3
pmos d_M50 20 0.5 d_vcf d_vcf d_vcfr
res d_R31 350 d_vcnr vss 14
nmos d_M32 4 0.5 d_vcn d_vcn d_vcnr

# vbn sinks about MN2
# MDN is weighed against MN1's copy in MP1, so the two sit symmetric about MN2.
nmos n_d1 8 2 vss vss vss
nmos d_M33 8 2 d_vcp vbn vss
nmos b_MN1 8 2 b_dn1 vbn vss
nmos b_MN2 8 2 vbn vbn vss
nmos b_MDN 8 2 b_dn vbn vss
nmos d_M49 8 2 d_vcf vbn vss
nmos n_d2 8 2 vss vss vss

# bias and TA cascodes
nmos b_MNC1 8 2 vbp b_vcn b_dn1
nmos b_MDC 8 2 b_det b_vcn b_dn
nmos b_MNC3 2 2 b_vcn b_vcn b_c3
nmos b_MN3 2 2 b_c3 b_c3 vss
nmos b_MN4 2 2 b_vpc b_c3 vss
nmos t_MBD 2 2 t_c t_c vss
nmos t_MBC 2 2 t_vcn t_vcn t_c
pmos t_MB 6 2 t_vcn vbp vdd
pmos b_MP5 6 2 b_vcn vbp vdd
pmos b_MP4 6 2 b_p4 b_p4 vdd
pmos b_MPC4 6 2 b_vpc b_vpc b_p4 b_p4
pmos b_MPC2 24 2 vbn b_vpc b_dp2 b_dp2

# start-up and power-down
nmos b_MNS 2 2 b_s vbn vss
nmos b_MND 0.5 8 b_s b_s vss
nmos b_M11 2.5 4 vbp b_s vss
nmos b_M11B 0.5 4 b_vpc b_s vss
nmos b_MNP 0.5 0.45 b_s pd vss
nmos b_MNV 0.5 0.45 b_vcn pd vss
nmos b_M13P 0.5 0.45 b_det pd vss
nmos b_MCD 0.5 0.45 b_p pd vss
nmos b_MNI 0.5 0.45 b_pdb pd vss
nmos b_M7 1 0.45 vbn pd vss
pmos b_MPI 0.5 4 b_pdb pd vdd
pmos b_M8 2.4 0.4 vbp b_pdb vdd
pmos b_MPU 0.5 0.4 b_u1 pd vdd
pmos b_MPW 0.3 10 b_s b_vcn b_u1

# ready detector
nmos b_MDD 2 2 b_det b_det vss
nmos b_MBM 2 2 b_bp b_det vss
nmos b_MCN 8 2 b_p b_det vss
nmos b_MAN 0.5 2 b_a b_p vss
nmos b_M19 0.5 0.45 rdy b_a vss
nmos b_M29 1 0.45 rdyb rdy vss
pmos b_MCP 1.5 2 b_p vbp vdd
pmos b_MAP 0.5 2 b_a b_p vdd
pmos b_M18 0.5 8 rdy b_a vdd
pmos b_M28 0.5 4 rdyb rdy vdd
mim b_CF 3 3 rdy b_p
mim b_CD 8 8 b_p vss

# vbn booster
pmos b_MBX 12 2 b_bp vbp vdd
pmos b_MBO1 24 2 vbn b_bp vdd
pmos b_MBD 6 2 b_bp b_bp vdd
pmos b_MBO2 24 2 vbn b_bp vdd

# vbp array
# f0 rests on gm(TA)/gm(MP1), so MP1 is drawn as the TA pair's 12u halves and interleaved with
# them on one centroid (M1 M2 MP1 MP1 M2 M1), the tail sources M5, M6 mirrored about it.  The
# odd counts of MP2 (K = 9, wells on rbl) and MR (five, wells on rd) cannot be mirrored, so
# their order is chosen to put both centroids within 0.1 um of MP1's with the well gaps drawn.
pmos b_dl 24 2 b_rbl b_rbl b_rbl b_rbl
pmos b_MP2a 24 2 b_dp2 vbp b_rbl b_rbl
pmos b_MP2b 24 2 b_dp2 vbp b_rbl b_rbl
pmos b_MP2c 24 2 b_dp2 vbp b_rbl b_rbl
pmos b_MP2d 24 2 b_dp2 vbp b_rbl b_rbl
pmos b_MR1 24 2 b_det vbp b_rd b_rd
pmos b_MR2 24 2 b_det vbp b_rd b_rd
pmos b_MR3 24 2 b_det vbp b_rd b_rd
pmos d_M9 24 2 d_nb vbp vdd
pmos t_M5 24 2 t_tail vbp vdd
pmos t_M1a 12 2 t_mir vcm t_tail t_tail
pmos t_M2a 12 2 to zp t_tail t_tail
pmos b_MP1a 12 2 vbp vbp vdd
pmos b_MP1b 12 2 vbp vbp vdd
pmos t_M2b 12 2 to zp t_tail t_tail
pmos t_M1b 12 2 t_mir vcm t_tail t_tail
pmos t_M6 24 2 t_tail vbp vdd
pmos d_M31 24 2 d_vcn vbp vdd
pmos b_MP2e 24 2 b_dp2 vbp b_rbl b_rbl
pmos b_MP2f 24 2 b_dp2 vbp b_rbl b_rbl
pmos b_MP2g 24 2 b_dp2 vbp b_rbl b_rbl
pmos b_MP2h 24 2 b_dp2 vbp b_rbl b_rbl
pmos b_MR4 24 2 b_det vbp b_rd b_rd
pmos b_MR5 24 2 b_det vbp b_rd b_rd
pmos b_MP2i 24 2 b_dp2 vbp b_rbl b_rbl
pmos b_dr 24 2 b_rbl b_rbl b_rbl b_rbl

# TA mirror and cascodes
nmos t_dn1 8 2 vss vss vss
nmos t_M3 8 2 t_d3 t_mir vss
nmos t_M4 8 2 t_d4 t_mir vss
nmos t_dn2 8 2 vss vss vss
nmos t_MC3 8 2 t_mir t_vcn t_d3
nmos t_MC4 8 2 to t_vcn t_d4

# R, R_B and R_D array
# One array of like units on one centroid (D B R D B R B D D B R B D R B D), so that gm R, and
# with it Q, is a ratio of like resistors.
res r_d1 15.1 vss vss
res b_RD1 15.1 vdd b_rd1
res b_RB1 15.1 vdd b_rb1
res R_1 15.1 x r1
res b_RD2 15.1 b_rd1 b_rd2
res b_RB2 15.1 b_rb1 b_rb2
res R_2 15.1 r1 r2
res b_RB3 15.1 b_rb2 b_rb3
res b_RD3 15.1 b_rd2 b_rd3
res b_RD4 15.1 b_rd3 b_rd4
res b_RB4 15.1 b_rb3 b_rb4
res R_3 15.1 r2 r3
res b_RB5 15.1 b_rb4 b_rb5
res b_RD5 15.1 b_rd4 b_rd5
res R_4 15.1 r3 vcm
res b_RB6 15.1 b_rb5 b_rbl
res b_RD6 15.1 b_rd5 b_rd
res r_d2 15.1 vss vss

# DVCC bias decoupling
mim d_Cb1 8 8 d_vcp vdd
mim d_Cb2 8 8 d_vcf vdd
mim d_Cb3 8 8 d_vcn vss

# -- Matched centroids ---------------------------------------------------

puts "core.tcl: centroid MP1 [centroid {b_MP1[ab]}] um, TA M1 [centroid {t_M1[ab]}] um,\
 TA M2 [centroid {t_M2[ab]}] um, tail [centroid t_M5 t_M6] um, MP2 [centroid {b_MP2[a-i]}] um,\
 MR [centroid {b_MR[1-5]}] um"
puts "core.tcl: centroid DVCC M1 [centroid {d_M1[ab]}] um, M2 [centroid {d_M2[ab]}] um,\
 M3 [centroid {d_M3[ab]}] um, M4 [centroid {d_M4[ab]}] um"
puts "core.tcl: centroid R [centroid {R_[1-4]}] um, R_B [centroid {b_RB[1-6]}] um,\
 R_D [centroid {b_RD[1-6]}] um"

# -- Channels ------------------------------------------------------------

# Under each row every net runs on one Metal3 track (0.3 um wide, 0.6 um pitch), shared by nets
# whose spans do not overlap.  A net of both rows climbs on its Metal4 riser right of row 1.
array set rows {}
set xend1 0
foreach p $pins {
    lassign $p net layer x y r
    lappend rows($net) $r
}
foreach c $cells(1) { set bb [bbox $c]; if {[lindex $bb 2] > $xend1} { set xend1 [lindex $bb 2] } }

# risers past row 2's drops
set m4x {}
foreach p $pins { lassign $p net layer x y r; if {$r == 2 && $layer eq "m4"} { lappend m4x $x } }
set xr [expr {$xend1 + 3.0}]
foreach net [lsort [array names rows]] {
    if {[llength [lsort -unique $rows($net)]] < 2} continue
    while {[llength [lmap x $m4x {expr {abs($x - $xr) < 0.7 ? 1 : [continue]}}]] > 0} { set xr [expr {$xr + 0.6}] }
    set riser($net) $xr
    set xr [expr {$xr + 0.6}]
}

# port labels
foreach net $ports {
    if {[info exists rows($net)]} { set lab($net) [lindex [lsort -integer $rows($net)] 0] }
}

# The gain node g and zm's diode zmd keep empty tracks beside them.  13 fF between them on
# adjacent tracks fed vin into n1 past the filter and lifted the low-pass response at 10 MHz
# from -34 to -28 dB on the extraction.
set guarded {d_g d_zmd}

# track assignment, left edge first
set ntracks 0
foreach r {1 2} {
    array unset lo; array unset hi
    foreach p $pins {
        lassign $p net layer x y pr
        if {$pr != $r} continue
        if {![info exists lo($net)] || $x < $lo($net)} { set lo($net) $x }
        if {![info exists hi($net)] || $x > $hi($net)} { set hi($net) $x }
    }
    foreach net [array names lo] {
        if {[info exists riser($net)]} {
            if {$riser($net) > $hi($net)} { set hi($net) $riser($net) }
            if {$riser($net) < $lo($net)} { set lo($net) $riser($net) }
        }
        if {[info exists lab($net)] && $lab($net) == $r} { set lo($net) [expr {$lo($net) - 1.0}] }
    }
    set nets [lsort -command {apply {{a b} {upvar lo lo; expr {$lo($a) < $lo($b) ? -1 : $lo($a) > $lo($b) ? 1 : 0}}}} [array names lo]]
    set trackend {}
    foreach net $nets {
        set guard [expr {[lsearch -exact $guarded $net] >= 0}]
        set near [expr {$guard ? {-1 0 1} : {0}}]
        set k $guard
        while {1} {
            set free 1
            foreach j $near {
                set t [expr {$k + $j}]
                if {$t < [llength $trackend] && [lindex $trackend $t] > $lo($net) - 1.0} { set free 0 }
            }
            if {$free} break
            incr k
        }
        foreach j $near {
            set t [expr {$k + $j}]
            while {$t >= [llength $trackend]} { lappend trackend -1e9 }
            lset trackend $t $hi($net)
        }
        set tk($r,$net) $k
        set span($r,$net) [list $lo($net) $hi($net)]
    }
    set nt($r) [llength $trackend]
    foreach net $nets { puts "TRACK $r $net $tk($r,$net) $span($r,$net)" }
    incr ntracks $nt($r)
}

# row 2 moved down
set dy(1) 0.0
set top1 $ymax(1)
set ymin2 [expr {$top1 + 1.0 + 0.15 + ($nt(2) - 1) * 0.6 + 1.2}]
set dy(2) [expr {round(($ymin2 - $ymin(2)) * 10.0) / 10.0}]
foreach c $cells(2) {
    lassign [bbox $c] x1 y1
    move to [q $x1]um [q [expr {$y1 + $dy(2)}]]um
}
foreach r {1 2} { set ytop($r) [expr {$ymin($r) + $dy($r) - 1.2}] }

# shapes, tracks, drops and risers
foreach sh $shapes {
    lassign $sh layer x1 y1 x2 y2 r
    draw $layer $x1 [expr {$y1 + $dy($r)}] $x2 [expr {$y2 + $dy($r)}]
}
foreach key [array names span] {
    lassign [split $key ,] r net
    set ty [expr {$ytop($r) - $tk($key) * 0.6}]
    set track($key) $ty
    lassign $span($key) x1 x2
    draw metal3 [expr {$x1 - 0.15}] [expr {$ty - 0.15}] [expr {$x2 + 0.15}] [expr {$ty + 0.15}]
}
foreach p $pins {
    lassign $p net layer x y r
    set y [expr {$y + $dy($r)}]
    set ty $track($r,$net)
    draw $layer [expr {$x - 0.1}] $ty [expr {$x + 0.1}] $y
    set v [expr {$layer eq "m2" ? "via2" : "via3"}]
    draw $v [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
}
foreach net [array names riser] {
    set x $riser($net)
    set y1 $track(1,$net); set y2 $track(2,$net)
    draw metal4 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    foreach y [list $y1 $y2] { draw via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] }
}

# -- Ports and output ----------------------------------------------------

set i 0
foreach net $ports {
    if {![info exists lab($net)]} { puts "core.tcl: port $net has no pin"; continue }
    set key $lab($net),$net
    set x [lindex $span($key) 0]
    box [q $x]um [q [expr {$track($key) - 0.15}]]um [q [expr {$x + 0.5}]]um [q [expr {$track($key) + 0.15}]]um
    label $net c metal3
    port make [incr i]
}

select top cell
lassign [box values] x1 y1 x2 y2
puts "core.tcl: $top [format %.1f [expr {$x2 - $x1}]] x [format %.1f [expr {$y2 - $y1}]] um, [array size rows] nets on $ntracks tracks, [array size riser] risers"
writeall force
gds write $top.gds
quit -noprompt
