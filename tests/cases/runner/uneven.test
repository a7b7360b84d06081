# a stand-in test file for tests/runner.test, in which one case passes and the totals line's
# counts do not add up to its total
package require tcltest 2.5
namespace import ::tcltest::*

test uneven-sum {a sum} -body {
    expr {1 + 1}
} -result 2

puts "uneven.test:\tTotal\t2\tPassed\t1\tSkipped\t0\tFailed\t0"
