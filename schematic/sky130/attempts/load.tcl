# base sizing with one attempt's changes applied

lassign $argv sizing_file attempt_file
set handle [open $sizing_file]
set sizing [eval [read $handle]]
close $handle
set attempt_dir [file dirname $attempt_file]
source $attempt_file
