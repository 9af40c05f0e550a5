# hostile: a kit generator that is not a lab device (5 V NMOS)
namespace eval ::celab::celab_tap_1 { variable sites 2 }
proc ::celab::celab_tap_1::draw {} {
    ::celab::util::begin celab_tap_1 2 1
    magic::gencell sg13g2::sg13_hv_nmos M1 w 0.74 l 0.45
}
