# Routed rx_top as a picture

read_db $::env(FLOW_ODB)

# Draw offscreen, since display controls need the GUI
gui::show {
  # Show cells and signal routing, without the supply straps
  gui::set_display_controls "*" visible false
  gui::set_display_controls "Layers/*" visible true
  gui::set_display_controls "Nets/*" visible true
  gui::set_display_controls "Nets/Power" visible false
  gui::set_display_controls "Nets/Ground" visible false
  gui::set_display_controls "Instances/*" visible true
  gui::set_display_controls "Instances/Physical/*" visible false
  gui::set_display_controls "Shape Types/*" visible true
  gui::fit

  # Save about 320 pixels across
  set width [ord::dbu_to_microns [[[ord::get_db_block] getBBox] getDX]]
  save_image -resolution [expr { $width / 320.0 }] $::env(FLOW_PNG)
} false
