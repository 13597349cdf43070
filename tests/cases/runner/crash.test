package require tcltest 2.5
namespace import ::tcltest::*

test crash-pass {a case that passes before the file stops} -body {
    expr {1 + 3}
} -result 4

error "the file stops before its summary"

cleanupTests
