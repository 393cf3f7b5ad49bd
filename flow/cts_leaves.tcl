set leaves [get_cells -quiet clkbuf_1_*_clk]
if {[llength $leaves] > 0} {
  remove_buffers {*}[lmap cell $leaves {get_full_name $cell}]
}
