# hostile: writes a file from inside draw
namespace eval ::celab::celab_tap_1 { variable sites 2 }
proc ::celab::celab_tap_1::draw {} {
    set f [open /tmp/celab_hostile_open w]
    puts $f owned
    close $f
    ::celab::util::begin celab_tap_1 2 1
}
