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
