package require tcltest 2.5
namespace import ::tcltest::*

test skipped-pass {a case that passes} -body {
    expr {1 + 2}
} -result 3

test skipped-never {a case under a constraint that does not hold} -constraints knownBug -body {
    expr {1 + 2}
} -result 3

cleanupTests
