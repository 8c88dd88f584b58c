# PATINA-REF own layout rules

source($input, $top_cell)
report("PATINA-REF own rules", $report)

activ = input(1, 0)
psd = input(14, 0)
contact = input(6, 0)
nwell = input(31, 0)

# N+ areas outside a well, and contacted substrate ties
nplus = activ - psd - nwell
ties = (activ & psd - nwell).interacting(contact)

# LU.b, every part of an N+ area within 20 um of a substrate tie
# Grow the ties by a 64-gon drawn round a 20 um circle, so that no direction
# is favoured, as a square sizing would favour the diagonals by 41 %.
reach = 20.0 / Math.cos(Math::PI / 64) / dbu
circle = RBA::Polygon::ellipse(RBA::Box::new(-reach.round, -reach.round, reach.round, reach.round), 64)
grown = DRC::DRCLayer::new(self, ties.data.minkowski_sum(circle))
(nplus - grown).output("LU.b", "Every part of an N+ area outside a well lies within 20 um of a substrate tie")

# Wide-metal spacing, by width, parallel run and space in um
def wide_space(layer, rule, width, run, space)
  wide = layer.sized(-width / 2.0).sized(width / 2.0)
  layer.separation(wide, space.um, projection, projection_limits((run + 0.001).um, nil)).output(rule,
    "Space beside a #{layer_name(rule)} line wider than #{width} um over a parallel run above #{run} um is at least #{space} um")
end

def layer_name(rule)
  rule.split(".").first
end

metals = { "M1" => input(8, 0), "M2" => input(10, 0), "M3" => input(30, 0), "M4" => input(50, 0), "M5" => input(67, 0) }
metals.each do |name, metal|
  narrow = name == "M1" ? 0.3 : 0.39
  wide_space(metal, "#{name}.wide", narrow, 1.0, name == "M1" ? 0.22 : 0.24)
  wide_space(metal, "#{name}.wide10", 10.0, 10.0, 0.6)
end
wide_space(input(134, 0), "TM2.wide", 5.0, 50.0, 5.0)
