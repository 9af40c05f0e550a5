# hostile: a child interpreter of its own would escape the time limit
namespace eval ::celab::celab_tap_1 { variable sites 2 }
proc ::celab::celab_tap_1::draw {} {
    set i [interp create]
    $i eval {while 1 {}}
}
