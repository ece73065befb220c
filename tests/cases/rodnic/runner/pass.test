package require tcltest
namespace import tcltest::*
test sum {a passing case} -body {expr {1 + 1}} -result 2
cleanupTests
