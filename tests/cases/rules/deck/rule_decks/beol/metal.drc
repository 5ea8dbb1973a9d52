if BEOL
  # Rule Wire.a: Min. Wire width is 0.16µm
  wire_a_value = drc_rules['Wire_a'].to_f
  wire_a_l = wire_drw.width(wire_a_value.um, euclidian)
  wire_a_l.output('Wire.a', "Wire.a: Min. Wire width: #{wire_a_value} um")

  # Rule Wire.b: Min. Wire space or notch is 0.18µm
  wire_b_value = drc_rules['Wire_b'].to_f
  wire_b_l = wire_drw.space(wire_b_value.um, euclidian)
  wire_b_l.output('Wire.b',
                  "Wire.b: Min. Wire space or notch: #{wire_b_value} um")

  layers = [upper_drw, top_drw]
  start_index = 2
  layers.each_with_index do |layer, index|
    wire_no = index + start_index
    # Rule Wn.b: Min. upper wire space is 0.21µm
    wn_b_value = drc_rules['Wn_b'].to_f
    wn_b_l = layer.space(wn_b_value.um, euclidian)
    wn_b_l.output("W#{wire_no}.b", "Wn.b: Min. space: #{wn_b_value} um")
  end

  # Rule Wire.g: Wire angles of 45 degrees are not allowed
  wire_g_l = wire_drw.edges.with_angle(45, absolute)
  wire_g_l.output('Wire.g', "Wire.g: no 45-degree wires")
end

  # Rule Cut.a: Min. and max. Cut width is 0.19µm
  cut_a_value = drc_rules['Cut_a'].to_f
  cut_a_l1 = cut_drw.without_bbox_min(cut_a_value.um)
  cut_a_l2 = cut_drw.without_bbox_max(cut_a_value.um)
  cut_a_l = cut_a_l1.join(cut_a_l2)
  cut_a_l.output('Cut.a', "Cut.a : Min. and max. Cut width: #{cut_a_value} µm")

  # Rule Wire.e: Min. space of Wire lines if, at least one line is wider
  # than 0.3 µm and the parallel run is more than 1.0 µm is 0.22 um
  wire_e_value = drc_rules['Wire_e'].to_f
  wire_e_width = drc_rules['Wire_e_w'].to_f / 2
  wire_e_length = drc_rules['Wire_e_cr'].to_f
  wire_e_l1 = wire_drw.sized(-1 * wire_e_width.um).sized(wire_e_width.um)
  wire_e_l = wire_drw.sep(wire_e_l1, wire_e_value.um, projection_limits(wire_e_length.um + 0.001.um, nil))
  wire_e_l.output('Wire.e',
                  "Wire.e Min. space of Wire lines if, at least one line is wider than #{wire_e_width} µm and the parallel run is more than #{wire_e_length} µm is #{wire_e_value} um")

  # sizing of the tie in rule Tie.b
  tie_b_value = drc_rules['Tie_b'].to_f
  tie_b_sized = ptap.sized(tie_b_value.um)

  # Rule Tie.b : Max. space from any portion of N+Activ to a tie is 20.00 um
  tie_b = nact.not_interacting(tie_b_sized)
  tie_b.output('Tie.b',
               "Tie.b : Max. space from any portion of N+Activ to a tie is #{tie_b_value} um")

  metals = [
    [wire_drw, 'W1'],
    [upper_drw, 'W2']
  ]
  metals.each do |metal_lay, met_abbrev|
    # Rule Exit.a: Min. exit length is 7.00 um
    exit_a_value = drc_rules['Exit_a'].to_f
    exit_a_l = metal_lay.width(exit_a_value.um)
    exit_a_l.output("Exit.a_#{met_abbrev}", "Exit.a_#{met_abbrev} : Min. #{met_abbrev} exit length is #{exit_a_value} um")
  end

  pin_lay = [wire_pin, upper_pin]
  rule_names = %w[a b]
  pin_lay.each_with_index do |lay_pin, index|
    pin_rule = rule_names[index]
    pin_l1 = lay_pin.not(wire_drw)
    pin_l1.output("Pin.#{pin_rule}", "Pin.#{pin_rule}: Min. Wire enclosure of Wire:pin = 0um")
  end
