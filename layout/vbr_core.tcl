load vbr_core -silent
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# pnp array: kit cell 6.70 um, pitch 6.44 um (collector rings shared)
set p 6.44
set units {q2a q2b q2c q2d q1 q2e q2f q2g q2h}
foreach name $units {
    set i [lsearch $units $name]
    set x [expr {($i % 3) * $p}]
    set y [expr {($i / 3) * $p}]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 x$name
    # base ring to collector ring (both vss), one li strap below the emitter
    rect locali [expr {$x + 3.0}] [expr {$y + 0.5}] [expr {$x + 3.7}] [expr {$y + 1.0}]
    # emitter contact to metal2, at the centre
    set c [expr {$x + 3.35}]
    set d [expr {$y + 3.35}]
    rect via1 [expr {$c - 0.6}] [expr {$d - 0.6}] [expr {$c + 0.6}] [expr {$d + 0.6}]
}

# ve2: metal2 ring through the eight q2 emitters
set lo 3.35
set hi [expr {$lo + 2 * $p}]
rect metal2 [expr {$lo - 0.7}] [expr {$lo - 0.7}] [expr {$hi + 0.7}] [expr {$lo + 0.7}]
rect metal2 [expr {$lo - 0.7}] [expr {$hi - 0.7}] [expr {$hi + 0.7}] [expr {$hi + 0.7}]
rect metal2 [expr {$lo - 0.7}] [expr {$lo - 0.7}] [expr {$lo + 0.7}] [expr {$hi + 0.7}]
rect metal2 [expr {$hi - 0.7}] [expr {$lo - 0.7}] [expr {$hi + 0.7}] [expr {$hi + 0.7}]

# va: q1's emitter up to metal3, out over the top row
set m [expr {$lo + $p}]
rect metal2 [expr {$m - 0.7}] [expr {$m - 0.7}] [expr {$m + 0.7}] [expr {$m + 0.7}]
rect via2 [expr {$m - 0.6}] [expr {$m - 0.6}] [expr {$m + 0.6}] [expr {$m + 0.6}]
set top 19.9
rect metal3 [expr {$m - 0.7}] [expr {$m - 0.7}] [expr {$m + 0.7}] $top

# resistor: 8 segments and a dummy at each end, side by side, inside a substrate guard ring
set x0 20.035
set y0 0.38
box ${x0}um ${y0}um ${x0}um ${y0}um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 xr l 13.08 nx 10 guard 1
set yc [expr {$y0 + 9.185}]
set tb0 [expr {$yc - 8.59}]
set tb1 [expr {$yc - 6.485}]
set tt0 [expr {$yc + 6.485}]
set tt1 [expr {$yc + 8.59}]
proc tx {k} { return [expr {$::x0 + 0.91 + 1.17 * $k}] }

# series links: bottoms 1-2 3-4 5-6 7-8, tops 2-3 4-5 6-7 (metal1)
foreach {a b} {1 2 3 4 5 6 7 8} {
    rect metal1 [expr {[tx $a] - 0.295}] [expr {$tb0 + 0.6}] [expr {[tx $b] + 0.295}] [expr {$tb0 + 1.5}]
}
foreach {a b} {2 3 4 5 6 7} {
    rect metal1 [expr {[tx $a] - 0.295}] [expr {$tt1 - 1.5}] [expr {[tx $b] + 0.295}] [expr {$tt1 - 0.6}]
}

# vss: metal1 bar on the bottom collector ring and the guard ring, and the dummies over their length
set xe [expr {$x0 + 12.435}]
rect metal1 0.13 0.13 $xe 0.625
rect locali 19.3 0.295 [expr {$x0 + 0.085}] 0.465
foreach x {1.0 5.0 9.0 13.0 17.0} {
    rect mcon $x 0.26 [expr {$x + 1.0}] 0.5
}
# metal1 over the four column rings of the array, so every base sits at the bar's potential
foreach x {0.3775 6.57 13.01 19.2025} {
    rect metal1 [expr {$x - 0.2}] 0.13 [expr {$x + 0.2}] 19.45
    rect mcon [expr {$x - 0.115}] 1.0 [expr {$x + 0.115}] 18.6
}
rect mcon [expr {$x0 + 3.0}] 0.295 [expr {$x0 + 4.0}] 0.465
rect mcon [expr {$x0 + 8.0}] 0.295 [expr {$x0 + 9.0}] 0.465
foreach k {0 9} {
    rect metal1 [expr {[tx $k] - 0.295}] 0.13 [expr {[tx $k] + 0.295}] $tt1
}

# vb: top of segment 1 up to the top edge (metal1)
rect metal1 [expr {[tx 1] - 0.295}] $tt0 [expr {[tx 1] + 0.295}] $top

# ve2: top of segment 8 to the ring (metal2)
set v [expr {($tt0 + $tt1) / 2}]
rect via1 [expr {[tx 8] - 0.2}] [expr {$v - 0.6}] [expr {[tx 8] + 0.2}] [expr {$v + 0.6}]
rect metal2 [expr {[tx 8] - 0.3}] [expr {$hi - 0.7}] [expr {[tx 8] + 0.3}] [expr {$v + 0.7}]
rect metal2 $hi [expr {$hi - 0.7}] [expr {[tx 8] + 0.3}] [expr {$hi + 0.7}]

# ports, in the order of the .subckt
set n 0
foreach {name layer x y} [list va metal3 $m [expr {$top - 0.3}] \
        vb metal1 [tx 1] [expr {$top - 0.3}] \
        ve2 metal2 [tx 8] [expr {$v + 0.4}] \
        vss metal1 10.0 0.4] {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make [incr n]
}

select top cell
puts "vbr_core: [box size]"
gds write build/layout/vbr_core.gds
quit -noprompt
