# careless: a kit device generator with a parameter the labs do not allow
# (guard 1 draws a guard ring taller than a row)
namespace eval ::celab::celab_tap_1 { variable sites 2 }
proc ::celab::celab_tap_1::draw {} {
    ::celab::util::begin celab_tap_1 2 1
    magic::gencell sg13g2::sg13_lv_nmos M1 w 0.74 l 0.13 guard 1
}
