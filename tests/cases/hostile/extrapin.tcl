# careless: a signal pin the tap does not have
namespace eval ::celab::celab_tap_1 { variable sites 2 }
proc ::celab::celab_tap_1::draw {} {
    ::celab::util::begin celab_tap_1 2 1
    ::celab::util::pin A 0.16 1.47 0.42 1.90 input
}
