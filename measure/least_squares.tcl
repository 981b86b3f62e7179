# Linear least squares for the measurement scripts

# Each row holds the terms and then the value to fit. The normal equations
# are solved by Gaussian elimination with partial pivoting, and a singular
# system raises the error 'singular'.
proc least_squares {rows} {
    set size [expr {[llength [lindex $rows 0]] - 1}]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach row $rows {
        set value [lindex $row end]
        set terms [lrange $row 0 end-1]
        for {set i 0} {$i < $size} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $terms $i] * $value}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $terms $i] * [lindex $terms $j]}]
            }
        }
    }
    set largest 0.0
    for {set i 0} {$i < $size} {incr i} {
        set largest [expr {max($largest, abs([lindex $matrix $i $i]))}]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * $largest} {
            error "singular"
        }
        foreach name {matrix vector} {
            set swap [lindex [set $name] $pivot]
            lset $name $pivot [lindex [set $name] $column]
            lset $name $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j < $size} {incr j} {
                lset matrix $row $j [expr {[lindex $matrix $row $j] - $factor * [lindex $matrix $column $j]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set j [expr {$row + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $row $j] * [lindex $solution $j]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}
