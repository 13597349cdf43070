package require tcltest 2.5
namespace import ::tcltest::*

test unlisted-fail {a case that fails on its value} -body {
    expr {3 - 1}
} -result 1

cleanupTests
