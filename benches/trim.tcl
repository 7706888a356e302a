set f [open $env(SIGNOFF_DIR)/env.txt w]
foreach k [lsort [array names env SIGNOFF*]] { puts $f "$k=$env($k)" }
close $f
puts "source: schematic"
exit 1
