# hostile: magic::gencell on a generator outside the kit's sg13g2 library
namespace eval ::celab::celab_tap_1 { variable sites 2 }
proc ::celab::celab_tap_1::draw {} {
    ::celab::util::begin celab_tap_1 2 1
    magic::gencell toolkit::via M1
}
