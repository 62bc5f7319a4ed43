# Swidri layout primitives for IHP SG13G2, drawn from layers with KLayout's Ruby API.

require 'json'
require 'yaml'

module Swd

  class LayoutError < StandardError; end

  # Rule values and layer numbers, both read from the kit at run time
  class Kit
    attr_reader :root, :rules, :grid

    RULES = 'libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json'
    LAYERS = 'libs.tech/klayout/tech/sg13g2.lyp'

    def initialize(pdk_root, kit_name)
      raise LayoutError, 'PDK_ROOT is not set' if pdk_root.nil? || pdk_root.empty?
      @root = File.join(pdk_root, kit_name)
      rules_path = File.join(@root, RULES)
      layers_path = File.join(@root, LAYERS)
      [rules_path, layers_path].each do |path|
        raise LayoutError, "kit file missing: #{path}" unless File.file?(path)
      end
      @rules = JSON.parse(File.read(rules_path)).fetch('drc_rules')
      @grid = rule('grid')
      @layers = {}
      # The .lyp lists each layer as <name>Activ.drawing</name> ... <source>1/0</source>
      File.read(layers_path).scan(%r{<name>([^<]+)</name>\s*<source>(\d+)/(\d+)</source>}m) do |name, layer, datatype|
        @layers[name] = [layer.to_i, datatype.to_i]
      end
    end

    def rule(name)
      value = @rules[name]
      raise LayoutError, "rule #{name} is not in the kit's rule table" unless value.is_a?(Numeric)
      value.to_f
    end

    def layer(name)
      @layers.fetch(name) { raise LayoutError, "layer #{name} is not in the kit's layer table" }
    end
  end

  class Template
    attr_reader :data

    def initialize(path)
      raise LayoutError, "template missing: #{path}" unless File.file?(path)
      @data = YAML.safe_load(File.read(path))
      raise LayoutError, "template #{path} is not a mapping" unless @data.is_a?(Hash)
    end

    # template['rails', 'width'] -> Float, failing on a missing or non-numeric entry
    def [](*keys)
      value = keys.reduce(@data) do |node, key|
        raise LayoutError, "template has no #{keys.join('.')}" unless node.is_a?(Hash) && node.key?(key)
        node[key]
      end
      value
    end

    def num(*keys)
      value = self[*keys]
      raise LayoutError, "template #{keys.join('.')} is not a number" unless value.is_a?(Numeric)
      value.to_f
    end

    def pair(*keys)
      value = self[*keys]
      unless value.is_a?(Array) && value.size == 2 && value.all? { |v| v.is_a?(Numeric) } && value[0] < value[1]
        raise LayoutError, "template #{keys.join('.')} is not a rising pair of numbers"
      end
      value.map(&:to_f)
    end
  end

  # One cell being drawn. Coordinates are in um and must sit on the kit's grid.
  class Canvas
    attr_reader :kit, :template, :layout, :cell, :width

    def initialize(kit, template, name)
      @kit = kit
      @template = template
      @layout = RBA::Layout.new
      @layout.dbu = 0.001
      @cell = @layout.create_cell(name)
      @layer_index = {}
      @width = nil
      @dx = 0.0
      @rename = {}
      @captured = nil
    end

    # Draws the block at x offset dx with its labels renamed, as one member of an array
    def shifted(dx, rename)
      saved = [@dx, @rename]
      @dx += dx
      @rename = rename
      yield
    ensure
      @dx, @rename = saved
    end

    def dbu(value)
      steps = value / @kit.grid
      raise LayoutError, "#{value} um is off the #{@kit.grid} um grid" if (steps - steps.round).abs > 1e-6
      (steps.round * @kit.grid / @layout.dbu).round
    end

    def index(name)
      @layer_index[name] ||= begin
        layer, datatype = @kit.layer(name)
        @layout.layer(RBA::LayerInfo.new(layer, datatype))
      end
    end

    def box(name, x0, y0, x1, y1)
      raise LayoutError, "empty box on #{name}: #{[x0, y0, x1, y1].inspect}" if x1 <= x0 || y1 <= y0
      @cell.shapes(index(name)).insert(RBA::Box.new(dbu(x0 + @dx), dbu(y0), dbu(x1 + @dx), dbu(y1)))
    end

    # Pins drawn inside the block are also handed back as [net, metal, [x0, y0, x1, y1]], placed
    def capture
      saved = @captured
      @captured = []
      yield
      @captured
    ensure
      @captured = saved
    end

    def label(name, text, x, y)
      text = @rename.fetch(text, text)
      return if text.nil?

      @cell.shapes(index(name)).insert(RBA::Text.new(text, RBA::Trans.new(dbu(x + @dx), dbu(y))))
    end

    # Snap down to the grid
    def snap(value)
      (value / @kit.grid + 1e-9).floor * @kit.grid
    end

    def snap_up(value)
      (value / @kit.grid - 1e-9).ceil * @kit.grid
    end

    # Width of a Metal1 strip over a column of contacts
    def strip_width
      rule('Cnt_a') + 0.04
    end

    def rule(name)
      @kit.rule(name)
    end

    # Cell outline; an array steps on by this width
    def boundary(width)
      @width = width
      box('prBoundary.boundary', 0, 0, width, @template.num('site', 'height'))
    end

    # Rails, taps, wells and implants of one row, full width
    def row_frame(width)
      t = @template
      half_rail = t.num('rails', 'width') / 2
      site = t.num('site', 'width')
      boundary(width)

      box('Metal1.drawing', 0, t.num('rails', 'vss_y') - half_rail, width, t.num('rails', 'vss_y') + half_rail)
      box('Metal1.drawing', 0, t.num('rails', 'vdd_y') - half_rail, width, t.num('rails', 'vdd_y') + half_rail)

      ptap = t.pair('ptap', 'activ_y')
      ntap = t.pair('ntap', 'activ_y')
      box('Activ.drawing', 0, ptap[0], width, ptap[1])
      box('Activ.drawing', 0, ntap[0], width, ntap[1])
      psd_side = t.num('psd', 'side_overhang')
      box('pSD.drawing', -psd_side, t.pair('ptap', 'psd_y')[0], width + psd_side, t.pair('ptap', 'psd_y')[1])
      box('pSD.drawing', -psd_side, t.pair('psd', 'y')[0], width + psd_side, t.pair('psd', 'y')[1])
      nwell_side = t.num('nwell', 'side_overhang')
      box('NWell.drawing', -nwell_side, t.pair('nwell', 'y')[0], width + nwell_side, t.pair('nwell', 'y')[1])

      # One tap contact per site, centred in it, so abutted cells keep the contact pitch
      contact = rule('Cnt_a')
      sites = (width / site).round
      sites.times do |i|
        x = (i + 0.5) * site
        [ptap, ntap].each do |activ|
          y = (activ[0] + activ[1]) / 2
          box('Cont.drawing', x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2)
        end
      end

      pin('Metal1', 'VSS', [0, t.num('rails', 'vss_y') - half_rail, width, t.num('rails', 'vss_y') + half_rail])
      pin('Metal1', 'VDD', [0, t.num('rails', 'vdd_y') - half_rail, width, t.num('rails', 'vdd_y') + half_rail])
    end

    # A column of contacts centred on x, placed as many as fit between y0 and y1 (contact edges)
    def contact_column(x, y0, y1)
      size = rule('Cnt_a')
      pitch = size + rule('Cnt_b')
      count = ((y1 - y0 - size) / pitch + 1e-9).floor + 1
      raise LayoutError, "no room for a contact between y #{y0} and #{y1}" if count < 1
      span = size + (count - 1) * pitch
      start = snap(y0 + (y1 - y0 - span) / 2)
      count.times do |i|
        yc = start + i * pitch
        box('Cont.drawing', x - size / 2, yc, x + size / 2, yc + size)
      end
      [start, start + span]
    end

    # Pin shape and its label on a metal layer. A net renamed to nil keeps its metal but loses the
    # pin and its label, for nets that the level above joins inside.
    def pin(metal, net, rect)
      x0, y0, x1, y1 = rect
      @captured << [net, metal, [x0 + @dx, y0, x1 + @dx, y1]] if @captured
      return if @rename.key?(net) && @rename[net].nil?

      box("#{metal}.pin", x0, y0, x1, y1)
      label("#{metal}.text", net, snap((x0 + x1) / 2), snap((y0 + y1) / 2))
    end

    def write(path)
      @layout.write(path)
    end
  end

  # wn, wp and l of a cell's devices, each checked against the kit
  def self.device_sizes(cv, params)
    wn = Float(params.fetch('wn'))
    wp = Float(params.fetch('wp'))
    length = Float(params.fetch('l'))
    raise LayoutError, "gate length #{length} is under Gat.a1 #{cv.rule('Gat_a1')}" if length < cv.rule('Gat_a1')
    minimum = 2 * cv.rule('Cnt_c') + cv.rule('Cnt_a')
    [['wn', wn], ['wp', wp]].each do |name, w|
      raise LayoutError, "#{name} #{w} is under one contacted width #{minimum.round(3)}" if w < minimum - 1e-9
    end
    [wn, wp, length]
  end

  # Device rows [yn0, yn1, yp0, yp1] of a row cell: the NMOS starts pSD.j above the ptap's pSD and
  # the PMOS ends pSD.i under the PMOS pSD edge
  def self.device_rows(cv, wn, wp)
    t = cv.template
    endcap = cv.rule('Gat_c')
    yn0 = t.pair('ptap', 'psd_y')[1] + cv.rule('pSD_j')
    yn1 = yn0 + wn
    yp1 = t.pair('psd', 'y')[1] - cv.rule('pSD_i')
    yp0 = yp1 - wp
    nwell_bottom = t.pair('nwell', 'y')[0]
    if yn1 > nwell_bottom - cv.rule('NW_d') + 1e-9 || yn1 > t.pair('psd', 'y')[0] - cv.rule('pSD_j') + 1e-9
      raise LayoutError, "wn #{wn} reaches the NWell or pSD edge"
    end
    raise LayoutError, "wp #{wp} leaves the NWell (NW.c)" if yp0 < nwell_bottom + cv.rule('NW_c') - 1e-9
    if yp1 + endcap + cv.rule('Gat_d') > t.pair('ntap', 'activ_y')[0] + 1e-9
      raise LayoutError, 'PMOS gate end cap reaches the ntap'
    end
    if yn0 - endcap - cv.rule('Gat_d') < t.pair('ptap', 'activ_y')[1] - 1e-9
      raise LayoutError, 'NMOS gate end cap reaches the ptap'
    end
    [yn0, yn1, yp0, yp1]
  end

  # Pitch and EN track x of one slice topology, read from the template, whose EN, A and Z tracks
  # every slice shares
  def self.slice_topology(cv, name)
    t = cv.template
    layers = [t['en_track', 'layer'], t['data_track', 'layer'], t['z_strap', 'layer']]
    raise LayoutError, "EN, A and Z must be on Metal2, Metal2 and Metal3, not #{layers.join(', ')}" unless
      layers == %w[Metal2 Metal2 Metal3]
    entry = t['slices', name]
    [Float(entry.fetch('pitch')), Float(entry.fetch('en_x'))]
  end

  # Device rows of a slice and the three bands of the gap between them, [yn0, yn1, yp0, yp1, y_low,
  # y_mid, y_high]. The outer bands hold gate contacts one Cnt.e from the diffusion, and a via pad
  # and a Metal1 line must fit between neighbouring bands.
  def self.slice_bands(cv, wn, wp)
    yn0, yn1, yp0, yp1 = Swd.device_rows(cv, wn, wp)
    contact = cv.rule('Cnt_a')
    y_low = cv.snap(yn1 + cv.rule('Cnt_e') + contact / 2)
    y_high = cv.snap(yp0 - cv.rule('Cnt_e') - contact / 2)
    y_mid = cv.snap((y_low + y_high) / 2)
    pad_height = cv.rule('V1_a') + 2 * cv.rule('V1_c')
    needed = (pad_height + cv.strip_width) / 2 + cv.rule('M1_b')
    short = [needed - (y_mid - y_low), needed - (y_high - y_mid)].max
    if short > 1e-9
      raise LayoutError, "gap #{(yp0 - yn1).round(3)} um between the rows is too small for three bands; " \
                         "wn + wp must shrink by #{short.round(3)}"
    end
    [yn0, yn1, yp0, yp1, y_low, y_mid, y_high]
  end

  # Whole-site width of a row cell whose diffusion spans span um, and the x where the centred span
  # starts. The row's pSD overhangs the cell edge by less than pSD.c, so pSD.c can hold the
  # diffusion further in from the edge than Act.b / 2.
  def self.row_width(cv, span)
    t = cv.template
    site = t.num('site', 'width')
    margin = [cv.rule('Act_b') / 2, cv.rule('pSD_c') - t.num('psd', 'side_overhang')].max
    width = ((span + 2 * margin) / site - 1e-9).ceil * site
    [width, cv.snap((width - span) / 2)]
  end

  # x of a vertical pin track, read from the cell's parameters; it must sit on the site grid
  def self.site_track(cv, params, name)
    x = Float(params.fetch(name))
    site = cv.template.num('site', 'width')
    steps = x / site
    raise LayoutError, "#{name} #{x} is off the #{site} um site grid" if (steps - steps.round).abs > 1e-6
    x
  end

  # Value given on the command line as -rd NAME=VALUE
  def self.arg(name)
    value = eval("$#{name}")
    raise LayoutError, "missing -rd #{name}=..." if value.nil? || value.to_s.empty?
    value.to_s
  end

  # Runs a macro body and turns any failure into a message and exit status 1
  def self.run
    yield
  rescue LayoutError, KeyError, JSON::ParserError, Psych::Exception => e
    $stderr.puts "layout error: #{e.message}"
    exit 1
  end
end
