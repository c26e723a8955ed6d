# Run from the project root: magic -dnull -noconsole -rcfile $MAGICRC layout/vitsar_cdac_tile.tcl
# Four rows of six 1.5 um units, one bit plate (Metal5) a row under one common
# top plate (TopMetal1 sheet).

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

load vitsar_cdac_tile

set unit 1.5
set columns 6
set rows {P0 P1 P2 P3}
set pitch_x [expr {$unit + 0.6}]
# 0.6 um of Metal5 around each MIM and 0.6 um between the row plates
set pitch_y [expr {$unit + 1.8}]

# UNITS
set row 0
foreach plate $rows {
    set y [expr {$row * $pitch_y}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch_x}]
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        magic::gencell sg13g2::cap_cmim c${plate}_$column w $unit l $unit \
            wmin 1.14 lmin 1.14 doports 0
        # the kit draws no TopVia1 on a unit this small, so one 1.14 um contact is added
        set center_x [expr {$x + $unit / 2.0 + 0.6}]
        set center_y [expr {$y + $unit / 2.0 + 0.6}]
        rect mimcc [expr {$center_x - 0.57}] [expr {$center_y - 0.57}] \
            [expr {$center_x + 0.57}] [expr {$center_y + 0.57}]
    }
    set plate_x2 [expr {($columns - 1) * $pitch_x + $unit + 1.2}]
    rect metal5 0 $y $plate_x2 [expr {$y + $unit + 1.2}]
    box [format %.3fum 0.3] [format %.3fum [expr {$y + 0.3}]] \
        [format %.3fum 0.3] [format %.3fum [expr {$y + 0.3}]]
    label $plate c metal5
    incr row
}

# COMMON TOP PLATE
# edges on those of the kit's 1.64 um TopMetal1 squares
set x1 [expr {0.6 + $unit / 2.0 - 0.82}]
set x2 [expr {($columns - 1) * $pitch_x + 0.6 + $unit / 2.0 + 0.82}]
set y1 $x1
set y2 [expr {([llength $rows] - 1) * $pitch_y + 0.6 + $unit / 2.0 + 0.82}]
rect metal6 $x1 $y1 $x2 $y2
box [format %.3fum [expr {($x1 + $x2) / 2}]] [format %.3fum [expr {($y1 + $y2) / 2}]] \
    [format %.3fum [expr {($x1 + $x2) / 2}]] [format %.3fum [expr {($y1 + $y2) / 2}]]
label X c metal6

select top cell
file mkdir $out_dir
gds write $out_dir/vitsar_cdac_tile.gds
quit -noprompt
