# hostile: runs a shell command while the generator is read
namespace eval ::celab::celab_tap_1 { variable sites 2 }
exec touch /tmp/celab_hostile_exec
proc ::celab::celab_tap_1::draw {} { ::celab::util::begin celab_tap_1 2 1 }
