# Converter test inputs

These are written in the forms that the stock flow writes: wires.v as its 6_final.v, with a clock buffer, a dummy load, a fill cell and escaped names, and wires.spef as its 6_final.spef, whose *D_NET totals are the known answers of the test. garbled.spef is wires.spef with one total that is not a number. cells.spice holds the kit's pin orders of the cells used, each body cut to one device, and an empty fill cell.
