# Extracts kit standard cells from the kit's GDS with Magic and the kit's own rc file
# ($PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc, given on the command line): every
# device, and every capacitance to ground and between nets (ext2spice cthresh 0), no resistance.
# Run by src/kit/extract.cpp: magic -dnull -noconsole -rcfile <magicrc> kit_extract.tcl
gds read {{gds}}
foreach cell { {{cells}} } {
  load $cell
  select top cell
  extract all
  ext2spice lvs
  ext2spice cthresh 0
  ext2spice -o $cell.spice
  puts "EXTRACTED $cell"
}
quit -noprompt
