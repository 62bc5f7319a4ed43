# Driver row: end cap, tap, mux, taper stages, slices, tap and end cap, abutted and drawn flat.
#
# Each net of the front end runs on a horizontal Metal2 line at one of two heights. The last net,
# from the last stage's outputs (or the mux's output) into the slices, runs on the slices' A track,
# and the nets before it alternate between the low line and the A track height, so that the stubs
# a net drops to the inputs of the next stage never cross the line of the net after it. Outputs
# take a via where the line crosses their Metal1 bar, inputs take a via on their bar and a Metal2
# stub up or down to the line.

module Swd
  ROW_FAMILIES = %w[inverter mux_tg mux_aoi].freeze

  def self.driver_member(member, families, what)
    unless member.is_a?(Hash) && families.include?(member['family'])
      raise LayoutError, "#{what} must be one of the families #{families.join(', ')}, not #{member.inspect}"
    end
    member
  end

  def self.draw_driver(cv, params)
    mux = driver_member(params.fetch('mux'), %w[mux_tg mux_aoi], 'the mux')
    stages = params.fetch('stages')
    raise LayoutError, 'stages must be a list' unless stages.is_a?(Array)
    stages.each do |stage|
      raise LayoutError, "a stage needs a member and a count, got #{stage.inspect}" unless stage.is_a?(Hash)
      driver_member(stage['member'], %w[inverter], 'a taper stage')
      count = stage.fetch('count')
      raise LayoutError, "a stage count must be a whole number from 1, got #{count.inspect}" unless
        count.is_a?(Integer) && count >= 1
    end
    slices = params.fetch('slices')
    raise LayoutError, 'a driver needs a list of one or more slices' unless slices.is_a?(Array) && !slices.empty?
    slices.each { |member| driver_member(member, SLICE_FAMILIES, 'a slice') }

    # Members left to right, each with its renamed labels; the row cells' pins and the slices' A
    # become inner nets
    members = [[{ 'family' => 'slice_end', 'side' => 'left' }, {}, nil],
               [{ 'family' => 'slice_tap', 'through' => false }, {}, nil],
               [mux, { 'Y' => nil }, :mux]]
    stages.each_with_index do |stage, index|
      stage['count'].times { members << [stage['member'], { 'A' => nil, 'Y' => nil }, index] }
    end
    slices.each_with_index { |member, index| members << [member, { 'A' => nil, 'EN' => "EN#{index}" }, :slice] }
    members << [{ 'family' => 'slice_tap' }, { 'A' => nil }, nil]
    members << [{ 'family' => 'slice_end' }, {}, nil]

    x = 0.0
    placed = []
    members.each do |member, rename, role|
      pins = cv.shifted(x, rename) { cv.capture { FAMILIES.fetch(member['family']).call(cv, member) } }
      placed << { role: role, x0: x, x1: x + cv.width, pins: pins }
      x += cv.width
    end

    route_front_end(cv, placed, stages.size)
  end

  def self.driver_pin(entry, net)
    found = entry[:pins].select { |name, metal, _| name == net && metal == 'Metal1' }
    raise LayoutError, "a #{entry[:role]} member has #{found.size} Metal1 pins #{net}, not one" unless found.size == 1
    found.first[2]
  end

  # Metal2 of the other nets inside one member, to keep a new stub or jog clear of it
  def self.member_metal2(cv, entry)
    region = RBA::Region.new(cv.cell.begin_shapes_rec(cv.index('Metal2.drawing')))
    window = RBA::Box.new(cv.dbu(entry[:x0]), cv.dbu(0), cv.dbu(entry[:x1]), cv.dbu(cv.template.num('site', 'height')))
    region & RBA::Region.new(window)
  end

  def self.route_front_end(cv, placed, stage_count)
    t = cv.template
    via = cv.rule('V1_a')
    pad_side = via / 2 + cv.rule('V1_c')
    pad_end = via / 2 + cv.rule('V1_c1')
    metal_half = [cv.rule('Mn_a'), via + 2 * cv.rule('Mn_c')].max / 2
    metal_end = via / 2 + cv.rule('Vn_c1')
    space = cv.rule('Mn_b')

    high = t.num('data_track', 'y')
    band = t.pair('metal2_band_y')
    low = band[0] + t.num('data_track', 'width')
    slices = placed.select { |entry| entry[:role] == :slice }
    slice_start = slices.first[:x0]

    # Drivers and loads of each net: net 0 leaves the mux, net i the taper stage i
    sources = [placed.select { |entry| entry[:role] == :mux }]
    stage_count.times { |index| sources << placed.select { |entry| entry[:role] == index } }

    sources.each_with_index do |drivers, net|
      level = (stage_count - net).even? ? high : low
      loads = net < stage_count ? sources[net + 1] : []
      left = nil
      right = net == stage_count ? slice_start : nil

      # Outputs: a via on the Y bar where the line crosses it, or at the bar's far end with a jog
      drivers.each do |entry|
        x0, y0, x1, y1 = driver_pin(entry, 'Y')
        vertical = (y1 - y0) > (x1 - x0)
        if vertical && level >= y0 && level <= y1
          vx = cv.snap((x0 + x1) / 2)
          via_at(cv, vx, level, pad_side, pad_end, true)
          cv.box('Metal2.drawing', vx - metal_half, level - metal_end, vx + metal_half, level + metal_end)
          start = vx
        else
          vx, vy = vertical ? [cv.snap((x0 + x1) / 2), cv.snap((y0 + y1) / 2)] : [cv.snap(x1 - pad_end), cv.snap((y0 + y1) / 2)]
          via_at(cv, vx, vy, pad_side, pad_end, vertical)
          start = jog(cv, entry, vx, vy, level, metal_half, metal_end, space)
        end
        left = [left, start].compact.min
        right = [right, start].compact.max
      end

      # Inputs: a via on each A bar and a stub to the line
      loads.each do |entry|
        x0, y0, x1, y1 = driver_pin(entry, 'A')
        vx = cv.snap((x0 + x1) / 2)
        vy = cv.snap((y0 + y1) / 2)
        via_at(cv, vx, vy, pad_side, pad_end, true)
        cv.box('Metal2.drawing', vx - metal_half, [vy - metal_end, level - metal_half].min,
               vx + metal_half, [vy + metal_end, level + metal_half].max)
        right = [right, vx].compact.max
      end

      raise LayoutError, "net #{net} of the front end has no load" if right.nil? || right <= left
      line_end = net == stage_count ? right : right + metal_half
      cv.box('Metal2.drawing', left - metal_half, level - metal_half, line_end, level + metal_half)
    end
  end

  # Via1 with its Metal1 pad, long along the bar it lands on
  def self.via_at(cv, x, y, pad_side, pad_end, vertical)
    via = cv.rule('V1_a')
    cv.box('Via1.drawing', x - via / 2, y - via / 2, x + via / 2, y + via / 2)
    if vertical
      cv.box('Metal1.drawing', x - pad_side, y - pad_end, x + pad_side, y + pad_end)
    else
      cv.box('Metal1.drawing', x - pad_end, y - pad_side, x + pad_end, y + pad_side)
    end
  end

  # Metal2 from a via off the line to the line: straight up or down where the member's own Metal2
  # allows, else along to a jog at the member's right-hand side. Returns the x where the line starts.
  def self.jog(cv, entry, vx, vy, level, metal_half, metal_end, space)
    others = member_metal2(cv, entry)
    clear = lambda do |x0, y0, x1, y1|
      box = RBA::Box.new(cv.dbu(x0), cv.dbu(y0), cv.dbu(x1), cv.dbu(y1))
      (others & RBA::Region.new(box).sized(cv.dbu(space) - 1)).is_empty?
    end
    stub = [vx - metal_half, [vy - metal_end, level - metal_half].min, vx + metal_half, [vy + metal_end, level + metal_half].max]
    if clear.call(*stub)
      cv.box('Metal2.drawing', *stub)
      return vx
    end

    # The jog stands one Metal2 space right of the member's own Metal2 at the heights it crosses
    low, high = [vy - metal_half, level - metal_half].min, [vy + metal_half, level + metal_half].max
    crossed = others & RBA::Region.new(RBA::Box.new(cv.dbu(entry[:x0]), cv.dbu(low - space),
                                                     cv.dbu(entry[:x1]), cv.dbu(high + space)))
    raise LayoutError, 'the output stub is blocked by no Metal2 that it crosses' if crossed.is_empty?
    jog_x = cv.snap_up((crossed.bbox.right * cv.layout.dbu) + space + metal_half)
    raise LayoutError, "no room for the output jog inside the member ending at #{entry[:x1]}" if
      jog_x + metal_half > entry[:x1] + 1e-9
    along = [vx - metal_half, vy - metal_half, jog_x + metal_half, vy + metal_half]
    raise LayoutError, 'the output jog crosses the member\'s own Metal2' unless clear.call(*along)
    cv.box('Metal2.drawing', vx - metal_half, vy - metal_end, vx + metal_half, vy + metal_end)
    cv.box('Metal2.drawing', *along)
    cv.box('Metal2.drawing', jog_x - metal_half, low, jog_x + metal_half, high)
    jog_x
  end
end
