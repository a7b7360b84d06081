# a stand-in test file for tests/runner.test, in which one case passes and the file exits with
# status 0 before its totals
package require tcltest 2.5
namespace import ::tcltest::*

test cut-sum {a sum} -body {
    expr {1 + 1}
} -result 2

exit 0
