# INPUT
# An input that cannot be loaded ends the run non-zero, so it never reads as a pass.
def give_up(message)
  puts "rules: FAIL, #{message}"
  exit 1
end

$input or give_up("no input given (-rd input=FILE.gds)")
File.file?($input) && File.readable?($input) or give_up("cannot read #{$input}")
begin
  $topcell ? source($input, $topcell) : source($input)
  top = source.cell_name
rescue => error
  give_up("cannot load #{$input}: #{error.message.lines.first.strip}")
end
report("Mekvo rule checks on #{top}", $report) if $report
threads(1)

# LAYERS
activ = input(1, 0)
nsd_block = input(7, 21)
psd = input(14, 0)
nwell = input(31, 0)
pwell_block = input(46, 21)
metal1 = input(8, 0)
metal2 = input(10, 0)
metal3 = input(30, 0)
metal4 = input(50, 0)
metal5 = input(67, 0)
topmetal2 = input(134, 0)

drawn = [activ, nwell, metal1, metal2, metal3, metal4, metal5, topmetal2]
drawn.all?(&:is_empty?) and give_up("cell #{top} holds nothing to check")

checks = {}

# LU.B
# N+ is active without pSD or nSD:block. A tie in PWell:block is not counted,
# because that area is cut off from the substrate.
nplus = activ.not(psd).not(nsd_block).not(nwell)
tie = activ.and(psd).not(nwell).not(pwell_block)

# The reach of a tie is its sum with a 64-sided polygon inscribed in the 20 um
# circle. It is exact towards the corners and up to 25 nm short between them,
# which errs on the strict side.
radius = 20.0 / dbu
corners = (0...64).map do |step|
  angle = step * Math::PI / 32
  RBA::Point.new((radius * Math.cos(angle)).to_i, (radius * Math.sin(angle)).to_i)
end
reach = DRC::DRCLayer.new(self, tie.data.minkowski_sum(RBA::Polygon.new(corners)))
checks["LU.b"] = ["N+ active outside NWell further than 20 um from a tie", nplus.not(reach)]

# WIDE-METAL SPACING
# Opening a layer by half the width keeps only the lines wider than it. The check
# runs transparent, because a wide neighbour's own edge otherwise shields it and
# the gap between two wide lines goes unseen. A line behind a nearer one is then
# checked too, which can only over-report. Each gap is found from both sides,
# so the markers are merged into one polygon a gap before counting.
def wide_space(metal, width, run, space)
  wide = metal.sized(-width / 2).sized(width / 2)
  metal.separation(wide, space, projection, transparent,
                   projection_limits(run + 1.dbu, nil)).polygons.merged
end

# name, layer, width, space
wide_rules = [["M1", metal1, 0.3, 0.22], ["M2", metal2, 0.39, 0.24], ["M3", metal3, 0.39, 0.24],
              ["M4", metal4, 0.39, 0.24], ["M5", metal5, 0.39, 0.24]]
wide_rules.each do |name, metal, width, space|
  checks["#{name}.e"] = ["space under #{space} um beside a line over #{width} um wide, run over 1 um",
                         wide_space(metal, width, 1.0, space)]
  checks["#{name}.f"] = ["space under 0.6 um beside a line over 10 um wide, run over 10 um",
                         wide_space(metal, 10.0, 10.0, 0.6)]
end
checks["TM2.bR"] = ["space under 5 um beside a line over 5 um wide, run over 50 um",
                    wide_space(topmetal2, 5.0, 50.0, 5.0)]

# COUNTS
total = 0
checks.each do |name, (text, markers)|
  count = markers.count
  total += count
  markers.output(name, text) if $report
  puts "#{name}: #{count} violations"
end
puts total == 0 ? "rules: PASS, #{checks.size} checks on #{top}" : "rules: FAIL, #{total} violations on #{top}"
exit(total == 0 ? 0 : 1)
