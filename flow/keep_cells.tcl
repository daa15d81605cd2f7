# the hold block's kit-cell instances keep their cell and pins
# Their nets are kept too: the resizer can't put a buffer ahead of a kept load (RSZ-3006), and the
# sequencer's outputs, which float while it is off, must reach the clamps with no buffer between.
# The clock nets are left to the tree.
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  if {![regexp {^(clock_input|wake_latch|clamp_|decode)} [$inst getName]]} continue
  $inst setDoNotTouch 1
  incr kept
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {$net eq "NULL" || [$net getSigType] ne "SIGNAL"} continue
    if {[$net getName] in {clk seq_clk}} continue
    $net setDoNotTouch 1
  }
}
puts "kit-cell instances kept: $kept"
