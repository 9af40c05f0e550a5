# careless: waits for an event that never comes
namespace eval ::celab::celab_tap_1 { variable sites 2 }
proc ::celab::celab_tap_1::draw {} { vwait ::forever }
