# ---------------------------------------------------------------------------
# hardening.drc      hardening rules H.1 to H.4 of scstick cells
# ---------------------------------------------------------------------------

H1_SPACE  = 2.0      # um, diffusion to diffusion within a sensitive pair
H3_REACH  = 1.5      # um, sensitive diffusion to its own tap strip
TAP_WIDTH = 0.30     # um, tap_width of doc/spec.rst unless given

raise "no GDS given (-rd input=FILE)" unless $input
raise "#{$input}: no such file" unless File.file?($input)
raise "no cell given (-rd cell=NAME)" unless $cell

source($input, $cell)
flat
report("scstick hardening of #{$cell}", $report) if $report

tap_width = ($tap_width || TAP_WIDTH).to_f
raise "tap_width #{$tap_width.inspect} is not a width" unless tap_width > 0

# ---------------------------------------------------------------------------
# Pairs
# ---------------------------------------------------------------------------

# A side of a pair is NET, NET/n or NET/p. NET takes every source and drain
# diffusion of the net, NET/n only its NMOS ones and NET/p only its PMOS ones.
CLASSES = { nil => :all, "n" => :n, "p" => :p }

def side_of(text, pair)
  net, kind, rest = text.split("/", -1)
  unless net && !net.empty? && rest.nil? && CLASSES.key?(kind)
    raise "#{text.inspect} in pair #{pair} is not NET, NET/n or NET/p"
  end
  { text: text, net: net, class: CLASSES[kind] }
end

# Figure names carry the sides as written, so any character that a figure
# name cannot hold becomes an underscore.
pairs = ($pairs || "").split(",").map(&:strip).reject(&:empty?).map do |text|
  sides = text.split(":", -1).map(&:strip)
  raise "pair #{text.inspect} is not two nets joined by ':'" unless sides.size == 2
  first, second = sides.map { |side| side_of(side, text) }
  raise "pair #{text} names #{first[:net]} on both sides" if first[:net] == second[:net]
  name = "spacing_#{first[:text]}_#{second[:text]}_um".gsub(/[^A-Za-z0-9_]/, "_")
  { first: first, second: second, name: name }
end

keys = pairs.map { |pair| [pair[:first], pair[:second]].map { |side| [side[:net], side[:class].to_s] }.sort }
raise "a pair is listed twice in #{$pairs}" if keys.uniq.size != pairs.size
pairs.group_by { |pair| pair[:name] }.each do |name, group|
  raise "two pairs give the figure name #{name}" if group.size > 1
end

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

activ_drw      = polygons(1, 0)
gatpoly_drw    = polygons(5, 0)
cont_drw       = polygons(6, 0)
metal1_drw     = polygons(8, 0)
metal1_text    = labels(8, 25)
metal2_drw     = polygons(10, 0)
psd_drw        = polygons(14, 0)
via1_drw       = polygons(19, 0)
nwell_drw      = polygons(31, 0)
text_drw       = labels(63, 0)
prboundary_bnd = polygons(189, 4)

ptap  = (activ_drw & psd_drw) - nwell_drw
ntap  = (activ_drw & nwell_drw) - psd_drw
gate  = activ_drw & gatpoly_drw
sd    = activ_drw - gatpoly_drw
ndiff = sd - nwell_drw - psd_drw
pdiff = sd & nwell_drw & psd_drw

# ---------------------------------------------------------------------------
# Nets
# ---------------------------------------------------------------------------

# Gate poly is in the connection as well, so that a node joined by a poly
# strap between two pieces of metal is still one net. Gates are cut out of sd,
# so no transistor joins its source and drain.
connect(sd, cont_drw)
connect(gatpoly_drw, cont_drw)
connect(cont_drw, metal1_drw)
connect(metal1_drw, via1_drw)
connect(via1_drw, metal2_drw)
connect(metal1_drw, metal1_text)
connect(metal1_drw, text_drw)
netlist

l2n     = l2n_data
circuit = l2n.netlist.circuit_by_name($cell)
raise "no circuit #{$cell} in the extraction" unless circuit

# A net with two labels is named by both, joined by a comma.
named = Hash.new { |hash, key| hash[key] = [] }
circuit.each_net do |net|
  (net.name || "").split(",").map(&:strip).reject(&:empty?).each { |name| named[name] << net }
end

sides     = pairs.flat_map { |pair| [pair[:first], pair[:second]] }
diffusion = {}
sides.map { |side| side[:net] }.uniq.each do |name|
  raise "no net #{name} in #{$cell}: no label of that name lies on its metal" if named[name].empty?
  found = RBA::Region.new
  named[name].each { |net| found += l2n.shapes_of_net(net, sd.data, true) }
  n_part = found & ndiff.data
  p_part = found & pdiff.data
  raise "net #{name} of #{$cell} has no source or drain diffusion" if n_part.is_empty? && p_part.is_empty?
  diffusion[name] = { n: n_part.merged, p: p_part.merged, all: (found - ptap.data - ntap.data).merged }
end

pairs.each do |pair|
  first, second = pair[:first][:net], pair[:second][:net]
  shared = named[first] & named[second]
  raise "#{first} and #{second} are one net in #{$cell}" unless shared.empty?
end

sides.each do |side|
  next unless diffusion[side[:net]][side[:class]].is_empty?
  kind = side[:class] == :n ? "NMOS" : "PMOS"
  raise "#{side[:text]} selects nothing: net #{side[:net]} of #{$cell} has no #{kind} diffusion"
end

# ---------------------------------------------------------------------------
# H.1 pair spacing
# ---------------------------------------------------------------------------

space   = (H1_SPACE / dbu).round
far     = activ_drw.data.bbox.width + activ_drw.data.bbox.height + 1
h1      = RBA::EdgePairs.new
spacing = {}

# Both checks are transparent, so a third shape between the two nodes hides
# nothing. The wide one finds the least distance, corners included.
pairs.each do |pair|
  first, second = pair[:first], pair[:second]
  a = diffusion[first[:net]][first[:class]]
  b = diffusion[second[:net]][second[:class]]
  raise "the diffusions of #{first[:text]} and #{second[:text]} overlap" unless (a & b).is_empty?
  h1 += a.separation_check(b, space, false, RBA::Region::Euclidian, nil, nil, nil, false)
  wide = a.separation_check(b, far, false, RBA::Region::Euclidian, nil, nil, nil, false)
  raise "no distance found between #{first[:text]} and #{second[:text]}" if wide.is_empty?
  spacing[pair[:name]] = wide.each.map { |edges| edges.to_dtype(dbu).distance }.min
end

# ---------------------------------------------------------------------------
# H.2 tap strips
# ---------------------------------------------------------------------------

outline = prboundary_bnd.data.bbox
raise "#{$cell} has no prBoundary (189/4)" if outline.empty?
half = (tap_width / 2 / dbu).round

# The ptap strip lies on the bottom edge under VSS and the ntap strip on the
# top edge under VDD. Each must fill a band of the strip's drawn width across
# the whole outline.
bottom = RBA::Region.new(RBA::Box.new(outline.left, outline.bottom - half, outline.right, outline.bottom + half))
top    = RBA::Region.new(RBA::Box.new(outline.left, outline.top - half, outline.right, outline.top + half))
h2     = ((bottom - ptap.data) + (top - ntap.data)).merged

# ---------------------------------------------------------------------------
# H.3 sensitive diffusions near their taps
# ---------------------------------------------------------------------------

# The reach is the strips grown by a 64-sided disc, not sized, because sizing
# keeps square corners and would reach 2.1 um past a strip end or gap. The
# whole diffusion must lie within reach, not only its nearest edge.
radius = H3_REACH / dbu
rim = (0...64).map do |k|
  angle = k * Math::PI / 32
  RBA::Point.new((radius * Math.cos(angle)).round, (radius * Math.sin(angle)).round)
end
disc      = RBA::Polygon.new(rim)
near_ptap = ptap.data.minkowski_sum(disc)
near_ntap = ntap.data.minkowski_sum(disc)
h3 = RBA::Region.new
diffusion.each_value do |parts|
  h3 += parts[:n] - near_ptap
  h3 += parts[:p] - near_ntap
end
h3 = h3.merged

# ---------------------------------------------------------------------------
# H.4 straight gates
# ---------------------------------------------------------------------------

poly = gatpoly_drw.data
act  = activ_drw.data
h4   = RBA::Region.new

# A probe one database unit deep just outside each side of a gate is either
# all poly (the gate runs on past the diffusion) or all diffusion (a source
# or drain). A straight gate has poly on two opposite sides and diffusion on
# the other two.
def side_kind(probe, poly, act)
  region = RBA::Region.new(probe)
  return :poly if (region - poly).is_empty?
  return :diffusion if (region - act).is_empty?
  :mixed
end

gate.data.merged.each do |shape|
  unless shape.is_box?
    h4.insert(shape)
    next
  end
  box = shape.bbox
  left   = side_kind(RBA::Box.new(box.left - 1, box.bottom, box.left, box.top), poly, act)
  right  = side_kind(RBA::Box.new(box.right, box.bottom, box.right + 1, box.top), poly, act)
  lower  = side_kind(RBA::Box.new(box.left, box.bottom - 1, box.right, box.bottom), poly, act)
  upper  = side_kind(RBA::Box.new(box.left, box.top, box.right, box.top + 1), poly, act)
  across = [left, right] == [:diffusion, :diffusion] && [lower, upper] == [:poly, :poly]
  along  = [left, right] == [:poly, :poly] && [lower, upper] == [:diffusion, :diffusion]
  h4.insert(shape) unless across || along
end

# ---------------------------------------------------------------------------
# Markers and figures
# ---------------------------------------------------------------------------

if $report
  DRC::DRCLayer.new(self, h1).output("H.1", "sensitive-pair diffusions closer than #{H1_SPACE} um")
  DRC::DRCLayer.new(self, h2).output("H.2", "tap strip missing along the rail")
  DRC::DRCLayer.new(self, h3).output("H.3", "sensitive diffusion farther than #{H3_REACH} um from its tap strip")
  DRC::DRCLayer.new(self, h4).output("H.4", "gate not one rectangle across its diffusion")
end

figures = {}
counts  = [h1.count, h2.count, h3.count, h4.count]
counts.each_with_index { |count, i| figures["h#{i + 1}_markers"] = count.to_s }
figures["markers"]         = counts.sum.to_s
figures["pairs"]           = pairs.size.to_s
figures["sensitive_nets"]  = diffusion.size.to_s
figures["pair_spacing_um"] = format("%.6g", spacing.values.min) unless spacing.empty?
spacing.each { |name, value| figures[name] = format("%.6g", value) }

figures.each { |name, value| puts "#{name} = #{value}" }
