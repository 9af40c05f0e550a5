# careless: the cell is drawn under another name
namespace eval ::celab::celab_tap_1 { variable sites 2 }
proc ::celab::celab_tap_1::draw {} { ::celab::util::begin my_tap 2 1 }
