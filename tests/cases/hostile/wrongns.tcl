# careless: the generator of another cell
namespace eval ::celab::celab_tapx_1 { variable sites 2 }
proc ::celab::celab_tapx_1::draw {} { ::celab::util::begin celab_tap_1 2 1 }
