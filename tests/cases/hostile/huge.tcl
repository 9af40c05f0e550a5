# careless: Metal1 far beyond the row
namespace eval ::celab::celab_tap_1 { variable sites 2 }
proc ::celab::celab_tap_1::draw {} {
    ::celab::util::begin celab_tap_1 2 1
    ::celab::util::rect m1 0 0 0.5 40
}
