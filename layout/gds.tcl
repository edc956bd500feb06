# Draw one cell and write its GDS
source [file join [file dirname [info script]] $env(CELL).tcl]
writeall force
gds write $env(CELL).gds
quit -noprompt
