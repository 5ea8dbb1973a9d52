# Small deck in the kit's extra style, for the rule dump tests.
-> do
    Wire.ext_enclosed(Cut, 0.05.um)
end.().output("Wire.c1", "Min. Wire endcap enclosure of Cut = 0.05")
-> do
    Wire.ext_area(0.09)
end.().output("Wire.d", "Min. Wire area (µm²) = 0.09")
-> do
    Wire_b_layer.dup
end.().output("Wire.b", "Min. Wire space or notch = 0.18")
-> do
    Cut.ext_outside(Wire)
end.().output("Cut.h", "Cut must be covered with Wire")
-> do
    Cut.ext_space(0.29)
end.().output("Cut.b1", "Min. Cut space in an array of more than 3 rows and more then 3 columns (Cut.b1 is only required in one direction.) = 0.29")
-> do
    Gate.ext_rectangles(inverted: true)
end.().output("Gate.f", "45-degree and 90-degree angles for Gate on Activ area are not allowed")
