# Draw one cell and write its GDS
source [file join [file dirname [info script]] $env(CELL).tcl]

# leave a block's generated devices beside it for the top to read; the top rewrites none
if {![info exists top_level]} { writeall force }
gds write $env(CELL).gds
quit -noprompt
