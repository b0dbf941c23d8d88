set ::env(IX_PDN_PHASE) pre
source [file join [file dirname [info script]] pdn_dont_touch.tcl]
