source [file join [file dirname [info script]] harness.tcl]
lappend auto_path [file join $::harness::root lib]
package require lavik
namespace import ::harness::*

::harness::load_misses
foreach file [lsort [glob -directory [file join $::harness::root tests] test_*.tcl]] {
    source $file
}
exit [::harness::summary]
