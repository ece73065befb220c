package require tcltest
namespace import tcltest::*
error "a test file that stops before its summary"
