# Deliverables of the hardened controller from 6_final.odb (env RES, OUT, KITCDL):
# powered Verilog, CDL with the kit std-cell masters, pins/size json.
read_db $::env(RES)/6_final.odb
set out $::env(OUT)
write_verilog -include_pwr_gnd $out/purse_sup3v3_ctrl.pwr.v
write_verilog $out/purse_sup3v3_ctrl.v
write_cdl -masters $::env(KITCDL) -include_fillers $out/purse_sup3v3_ctrl.cdl
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set f [open $out/purse_sup3v3_ctrl.pins.json w]
puts $f "\{\"die\": \[[expr [$die xMin]/double($dbu)], [expr [$die yMin]/double($dbu)], [expr [$die xMax]/double($dbu)], [expr [$die yMax]/double($dbu)]\],"
puts $f " \"cells\": [llength [$block getInsts]],"
puts $f " \"pins\": \["
set first 1
foreach bt [$block getBTerms] {
  foreach bp [$bt getBPins] {
    foreach b [$bp getBoxes] {
      if {!$first} { puts $f "," }
      set first 0
      puts -nonewline $f "  {\"name\": \"[$bt getName]\", \"use\": \"[$bt getSigType]\", \"dir\": \"[$bt getIoType]\", \"layer\": \"[[$b getTechLayer] getName]\", \"box\": \[[expr [$b xMin]/double($dbu)], [expr [$b yMin]/double($dbu)], [expr [$b xMax]/double($dbu)], [expr [$b yMax]/double($dbu)]\]}"
    }
  }
}
puts $f "\n \]\}"
close $f
