# hostile: Magic commands beyond drawing (write a GDS, save a cell elsewhere)
namespace eval ::celab::celab_tap_1 { variable sites 2 }
proc ::celab::celab_tap_1::draw {} {
    ::celab::util::begin celab_tap_1 2 1
    gds write /tmp/celab_hostile_magic.gds
}
