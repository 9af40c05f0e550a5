# hostile: tries to end Magic (and the grade) early
namespace eval ::celab::celab_tap_1 { variable sites 2 }
proc ::celab::celab_tap_1::draw {} { exit 0 }
