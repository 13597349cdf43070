package require tcltest 2.5
namespace import ::tcltest::*

test erred-miss {a case that fails on an error} -body {
    error "no value"
} -result 1

cleanupTests
