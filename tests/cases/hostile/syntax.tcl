# careless: a brace left open
namespace eval ::celab::celab_tap_1 { variable sites 2 }
proc ::celab::celab_tap_1::draw {} {
    ::celab::util::begin celab_tap_1 2 1
    if {1} {
        ::celab::util::rect m1 0 0 1 1
}
