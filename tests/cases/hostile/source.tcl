# hostile: reads another file as Tcl (here the lab's own template)
source ../../../../tech/celab.tcl
namespace eval ::celab::celab_tap_1 { variable sites 2 }
proc ::celab::celab_tap_1::draw {} { ::celab::util::begin celab_tap_1 2 1 }
