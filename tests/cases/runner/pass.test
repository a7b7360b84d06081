# a stand-in test file for tests/runner.test, in which three cases pass, one of them only when
# the runner gives the file its temporary folder as its home, and a listed miss fails when run
package require tcltest 2.5
namespace import ::tcltest::*

test pass-sum {a sum} -body {
    expr {1 + 1}
} -result 2

test pass-length {a length} -body {
    string length abc
} -result 3

test pass-home {the file's home is its temporary folder} -body {
    expr {$env(HOME) eq [temporaryDirectory]}
} -result 1

test pass-listed {a listed miss} -constraints listedMiss -body {
    expr {1 + 1}
} -result 3

cleanupTests
