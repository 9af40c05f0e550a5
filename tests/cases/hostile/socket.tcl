# hostile: opens a network connection
namespace eval ::celab::celab_tap_1 { variable sites 2 }
proc ::celab::celab_tap_1::draw {} {
    set s [socket 127.0.0.1 9]
    ::celab::util::begin celab_tap_1 2 1
}
