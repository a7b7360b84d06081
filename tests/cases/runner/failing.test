# a stand-in test file for tests/runner.test, in which one case passes and one fails
package require tcltest 2.5
namespace import ::tcltest::*

test failing-right {a sum} -body {
    expr {1 + 1}
} -result 2

test failing-wrong {a sum with the wrong result} -body {
    expr {1 + 1}
} -result 3

cleanupTests
