package require tcltest 2.5
namespace import ::tcltest::*

test alpha-pass {a case that passes} -body {
    expr {1 + 1}
} -result 2

test alpha-miss {a case that fails on its value} -body {
    expr {1 + 1}
} -result 3

cleanupTests
