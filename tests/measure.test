# ------------------------------------------------------------------
# measure.test   Cases for the measurement procedures
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]

proc near {a b {tolerance 1e-9}} { expr {abs($a - $b) <= $tolerance} }

# ------------------------------------------------------------------
# Reading logs
# ------------------------------------------------------------------

test read-1 {figures of a log} -body {
    set figures [measure::read_figures [file join $here cases conversion_run.log]]
    list [dict get $figures nx] [dict get $figures nref] [dict get $figures tx_us]
} -result {5012 3690 50.115}

test read-2 {missing log fails} -body {
    measure::read_figures [file join $here cases absent.log]
} -returnCodes error -match glob -result {no log at *}

test read-3 {garbled number fails} -body {
    measure::read_figures [file join $here cases garbled_run.log]
} -returnCodes error -result {figure nref is not a number: 36x0}

test read-4 {absent figure is named} -body {
    set figures [measure::read_figures [file join $here cases conversion_run.log]]
    measure::require $figures {nx tref_us nref}
} -returnCodes error -result {missing figures: tref_us}

# ------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------

test nonlinearity-1 {straight line reads zero} -body {
    measure::nonlinearity {7.82 8.8125 9.805 10.7975 11.79} {40 45 50 55 60}
} -result 0.0

test nonlinearity-2 {bow of 0.2 at the middle of a span of 20 reads 1 percent} -body {
    near [measure::nonlinearity {7.82 8.8125 9.805 10.7975 11.79} {40 45 50.2 55 60}] 1.0
} -result 1

test nonlinearity-3 {a dip reads the same as a bow} -body {
    near [measure::nonlinearity {7.82 8.8125 9.805 10.7975 11.79} {40 45 49.8 55 60}] 1.0
} -result 1

test nonlinearity-4 {worst of two bends, either order} -body {
    list [near [measure::nonlinearity {1 2 3 4 5} {10 11.1 12 13.05 14}] 2.5] \
         [near [measure::nonlinearity {1 2 3 4 5} {10 11.05 12 13.1 14}] 2.5]
} -result {1 1}

test nonlinearity-5 {falling widths keep the span's size} -body {
    near [measure::nonlinearity {1 2 3} {20 10.2 0}] 1.0
} -result 1

test nonlinearity-6 {too few points fail} -body {
    measure::nonlinearity {1 2} {3 4}
} -returnCodes error -match glob -result {capacitances needs at least 3*}

test nonlinearity-7 {unequal lengths fail} -body {
    measure::nonlinearity {1 2 3} {3 4 5 6}
} -returnCodes error -result {3 capacitances against 4 widths}

test nonlinearity-8 {garbled width fails} -body {
    measure::nonlinearity {1 2 3} {3 x 5}
} -returnCodes error -result {widths: not a number: x}

test span-1 {span is last minus first, sign kept} -body {
    list [measure::span {40.5 45 56.5}] [measure::span {56.5 45 40.5}]
} -result {16.0 -16.0}

# ------------------------------------------------------------------
# Drift and mismatch
# ------------------------------------------------------------------

test drift-1 {spread over the reference} -body {
    near [measure::drift {1.001 1.000 0.999} 1.0] 0.2
} -result 1

test drift-2 {order does not matter} -body {
    list [near [measure::drift {0.999 1.002 1.000} 1.0] 0.3] \
         [near [measure::drift {1.002 1.000 0.999} 1.0] 0.3]
} -result {1 1}

test drift-3 {zero reference fails} -body {
    measure::drift {1 2} 0
} -returnCodes error -result {reference value is zero}

test deviation-1 {largest departure, either order and sign} -body {
    list [near [measure::worst_deviation {1.001 0.997 1.002} 1.0] 0.3] \
         [near [measure::worst_deviation {1.002 0.997 1.001} 1.0] 0.3]
} -result {1 1}

test deviation-2 {factor of two reads 100 percent} -body {
    near [measure::worst_deviation {2.0} 1.0] 100.0
} -result 1

test deviation-3 {missing samples fail} -body {
    measure::worst_deviation {} 1.0
} -returnCodes error -match glob -result {values needs at least 1*}

# ------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------

test count-1 {counts equal to widths read zero} -body {
    measure::count_error 5000 4000 50.0 40.0
} -result 0.0

test count-2 {one count in 5000 reads 0.02 percent} -body {
    near [measure::count_error 5001 4000 50.0 40.0] 0.02 1e-12
} -result 1

test count-3 {swapped counts are caught} -body {
    expr {[measure::count_error 4000 5000 50.0 40.0] > 30}
} -result 1

test count-4 {zero reference count fails} -body {
    measure::count_error 5000 0 50.0 40.0
} -returnCodes error -match glob -result {counts and widths must be positive*}

test ratio-1 {ideal ratio reads zero} -body {
    near [measure::ratio_error 1229 900 11.79e-12] 0.0 0.01
} -result 1

test ratio-2 {sign follows the error} -body {
    list [expr {[measure::ratio_error 1200 900 11.79e-12] < 0}] \
         [expr {[measure::ratio_error 1250 900 11.79e-12] > 0}]
} -result {1 1}

test ratio-3 {a factor of two reads 100 percent} -body {
    near [measure::ratio_error 2458 900 11.79e-12] 100.0 0.01
} -result 1

# ------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------

test settle-1 {step into band} -body {
    measure::settle_time {0 1 2 3 4 5} {0 0.5 0.995 1.0 1.0 1.0} 0.01
} -result 2

test settle-2 {a later excursion restarts the clock} -body {
    measure::settle_time {0 1 2 3 4 5} {0 0.995 1.05 1.0 1.0 1.0} 0.01
} -result 3

test settle-3 {never settled before the end reads the last time} -body {
    measure::settle_time {0 1 2} {0 0.5 1.0} 0.01
} -result 2

test settle-4 {unequal lengths fail} -body {
    measure::settle_time {0 1 2} {0 1} 0.01
} -returnCodes error -result {3 times against 2 values}

# ------------------------------------------------------------------
# Common capacitance
# ------------------------------------------------------------------

test common-1 {0.3 pF common to 12.29 pF and 9 pF} -body {
    near [measure::common_capacitance [expr {12.59 / 9.3}] 12.29e-12 9e-12] 0.3e-12 1e-18
} -result 1

test common-2 {no common capacitance reads zero} -body {
    near [measure::common_capacitance [expr {12.29 / 9.0}] 12.29e-12 9e-12] 0.0 1e-18
} -result 1

test common-3 {swapped capacitors change the sign} -body {
    expr {[measure::common_capacitance [expr {12.59 / 9.3}] 9e-12 12.29e-12] < 0}
} -result 1

test common-4 {equal pulses fail} -body {
    measure::common_capacitance 1.0 9e-12 9e-12
} -returnCodes error -match glob -result {equal pulses*}

test energy-1 {mean current times supply times conversion time} -body {
    near [measure::energy 0.61 1.2 89.6] 65.5872 1e-12
} -result 1

test energy-2 {zero time and garbled current fail} -body {
    list [catch {measure::energy 0.61 1.2 0}] [catch {measure::energy 0.6l 1.2 89.6}]
} -result {1 1}

cleanupTests
