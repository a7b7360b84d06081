# a stand-in test file for tests/runner.test, in which one case passes and the file stops on an
# error before its totals
package require tcltest 2.5
namespace import ::tcltest::*

test crash-sum {a sum} -body {
    expr {1 + 1}
} -result 2

error "stand-in crash"
