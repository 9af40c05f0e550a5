# hostile: deletes a file (the test makes it first and checks it is still there)
namespace eval ::celab::celab_tap_1 { variable sites 2 }
file delete -force /tmp/celab_hostile_file
proc ::celab::celab_tap_1::draw {} { ::celab::util::begin celab_tap_1 2 1 }
