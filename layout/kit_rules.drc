# Magic reads GDS through its own layer map into device types, and its Tcl has no sizing, Boolean or
# distance operation on the drawn layers, so this geometry is measured in KLayout's DRC language.
# kit_rules.tcl runs it as klayout -b -r kit_rules.drc -rd gds=FILE -rd top=CELL -rd report=FILE.

threads(1)
flat

# input and top cell
[$gds, $report].each { |value| value.to_s.empty? && raise("gds and report must be given") }
layout = RBA::Layout.new
layout.read($gds)
tops = layout.top_cells.map(&:name)
top = $top.to_s.empty? ? tops : [$top]
top.size == 1 || raise("#{$gds}: #{tops.size} top cells (#{tops.join(' ')}), name one")
top = top.first
cell = layout.cell(top) || raise("#{$gds}: no cell #{top}")
cell.bbox.empty? && raise("#{$gds}: cell #{top} holds no shapes")
source($gds, top)

figures = {}

# wells and diffusion
activ = input(1, 0)
psd = input(14, 0)
nsd_block = input(7, 21)
nwell = input(31, 0)
pwell_block = input(46, 21)

# pwell is everything outside NWell and PWell:block
in_well = nwell.join(pwell_block)
nplus = activ.not(psd.join(nsd_block)).not(in_well).merged
ties = activ.and(psd).not(in_well).merged
figures["lub_nplus"] = nplus.count
figures["lub_ties"] = ties.count

# ties grown by a true distance, from a 128-gon inscribed in the circle, so that a covered point is
# never farther than the distance from a tie
def grown(ties, distance)
  steps = 128
  points = (0...steps).map do |step|
    angle = 2 * Math::PI * step / steps
    RBA::Point.new((distance * Math.cos(angle)).round, (distance * Math.sin(angle)).round)
  end
  ties.data.minkowski_sum(RBA::Polygon.new(points)) + ties.data
end

dbu = layout.dbu
lub_limit = (20.0 / dbu).round
if figures["lub_ties"] > 0
  far = nplus.data - grown(ties, lub_limit)
else
  far = nplus.data
end
figures["lub_far_um2"] = far.area * dbu * dbu

# worst distance by bisection on the grown ties, to 5 nm
if figures["lub_nplus"] > 0 && figures["lub_ties"] > 0
  box = nplus.data.bbox + ties.data.bbox
  low = 0
  high = Math.sqrt(box.width.to_f ** 2 + box.height.to_f ** 2).ceil
  (nplus.data - grown(ties, high)).is_empty? || raise("N+ left uncovered at the diagonal of the layout")
  while high - low > (0.005 / dbu).round
    middle = (low + high) / 2
    if (nplus.data - grown(ties, middle)).is_empty?
      high = middle
    else
      low = middle
    end
  end
  figures["lub_worst_um"] = high * dbu
end

# places where a line wider than width comes closer than space to metal of its layer over a run
# longer than run. The gap is what remains of the markers once metal is taken off, so narrow metal
# that bridges a gap between wide parts shortens its run, and touching edges between the wide and
# narrow parts of one line drop out.
def wide_space(metal, width, space, run, unchecked = nil)
  wide = metal.sized(-width / 2.0).sized(width / 2.0).and(metal)
  narrow = metal.not(wide)
  beside = wide.separation(narrow, space, projection, projecting > run)
  facing = wide.space(space, projection, projecting > run)
  gaps = beside.polygons.join(facing.polygons).not(metal)
  gaps = gaps.not(unchecked) if unchecked
  gaps.merged.with_bbox_max(run + 0.001, nil).count
end

# metal layers
metal1 = input(8, 0)
thin_metals = [input(10, 0), input(30, 0), input(50, 0), input(67, 0)]
topmetal2 = input(134, 0)
ind = input(27, 0)

figures["wide_space_m1"] = wide_space(metal1, 0.3, 0.22, 1.0)
figures["wide_space_m2to5"] = thin_metals.sum { |metal| wide_space(metal, 0.39, 0.24, 1.0) }
figures["wide_space_10um"] = ([metal1] + thin_metals).sum { |metal| wide_space(metal, 10.0, 0.6, 10.0) }

# the kit leaves TopMetal2 inside IND unchecked
figures["wide_space_tm2"] = wide_space(topmetal2, 5.0, 5.0, 50.0, ind)

File.open($report, "w") do |file|
  figures.each { |name, value| file.puts(format("%s = %.6g", name, value)) }
end
