# a stand-in test file for tests/runner.test, in which one case passes and the totals line holds
# a word where a count belongs
package require tcltest 2.5
namespace import ::tcltest::*

test garbled-sum {a sum} -body {
    expr {1 + 1}
} -result 2

puts "garbled.test:\tTotal\t1\tPassed\tone\tSkipped\t0\tFailed\t0"
