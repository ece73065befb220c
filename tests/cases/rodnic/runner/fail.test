package require tcltest
namespace import tcltest::*
test listed {a failing case named in the misses file} -body {expr {1 + 1}} -result 3
test unlisted {a failing case not named there} -body {expr {2 + 2}} -result 5
cleanupTests
