package require tcltest 2.5
namespace import ::tcltest::*

test beta-pass {a case that passes} -body {
    expr {2 * 2}
} -result 4

test beta-miss {a case that fails on its value} -body {
    expr {2 * 2}
} -result 5

cleanupTests
