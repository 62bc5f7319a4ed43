# Pitch deck: klayout -zz -rd template=FILE -rd gds=DIR [-rd stacks=NAME,NAME] -r layout/pitch_deck.rb
# Reads each stack's GDS as drawn and checks every cell of it against the template: the pitch from
# its neighbour, the rails, wells, implants and tie rows, the data track, the Z strap and each
# slice's EN track. Prints one line per fault and one summary line per stack, and exits 1 on any.

require_relative 'primitives'

module Swd
  class PitchDeck
    TOLERANCE = 1 # database units

    def initialize(kit, template)
      @kit = kit
      @t = template
      @layout = nil
    end

    def um(dbu)
      format('%.3f', dbu * 0.001)
    end

    def dbu(value)
      (value * 1000).round
    end

    def near(a, b)
      (a - b).abs <= TOLERANCE
    end

    # Cells from left to right: [name, kind, width, template entry]
    def expected(stack)
      slices = @t['stacks', stack]
      raise LayoutError, "template stacks.#{stack} is not a list of slices" unless slices.is_a?(Array) && !slices.empty?
      end_cell = ['end cap', :end, @t.num('slice_end', 'width'), nil]
      tap = ['tap', :tap, @t.num('slice_tap', 'width'), nil]
      row = slices.each_with_index.map do |entry, i|
        ["slice #{i + 1}", :slice, @t.num('slices', entry, 'pitch'), entry]
      end
      [end_cell, tap] + row + [tap, end_cell]
    end

    def boxes(cell, name)
      layer = @layout.find_layer(*@kit.layer(name))
      return [] if layer.nil?
      cell.shapes(layer).each.select(&:is_box?).map(&:box)
    end

    def texts(cell, name)
      layer = @layout.find_layer(*@kit.layer(name))
      return [] if layer.nil?
      cell.shapes(layer).each.select(&:is_text?).map(&:text)
    end

    # A box of the layer across the whole cell with its y edges, or a fault
    def across(cell, layer, what, x0, x1, low, high, overhang = 0)
      y0 = dbu(low)
      y1 = dbu(high)
      found = boxes(cell, layer).select do |box|
        box.left <= x0 - overhang + TOLERANCE && box.right >= x1 + overhang - TOLERANCE &&
          box.bottom < y1 && box.top > y0
      end
      return "no #{what} across it (template y #{um(y0)} to #{um(y1)} um)" if found.empty?
      box = found.min_by { |b| (b.bottom - y0).abs + (b.top - y1).abs }
      return nil if near(box.bottom, y0) && near(box.top, y1)
      "#{what} from y #{um(box.bottom)} to #{um(box.top)} um, template #{um(y0)} to #{um(y1)} um"
    end

    def check(stack, path)
      faults = []
      cells = expected(stack)
      return ["#{stack}: no GDS at #{path}"] unless File.file?(path)
      @layout = RBA::Layout.new
      begin
        @layout.read(path)
      rescue StandardError => e
        return ["#{stack}: cannot read #{path}: #{e.message}"]
      end
      tops = @layout.top_cells
      return ["#{stack}: #{path} holds #{tops.size} top cells, not one"] unless tops.size == 1
      top = tops.first
      top.flatten(-1, true)

      outlines = boxes(top, 'prBoundary.boundary').sort_by(&:left)
      if outlines.size != cells.size
        return ["#{stack}: #{outlines.size} cells drawn side by side where the template has #{cells.size}, " \
                "so no pitch can be checked"]
      end

      previous = nil
      enables = 0
      cells.zip(outlines).each do |(name, kind, width, entry), outline|
        where = "#{stack} #{name} at x #{um(outline.left)} um"
        fault = ->(text) { faults << "#{where}: #{text}" }
        if previous && !near(outline.left - previous[0], previous[1])
          fault.call("pitch from the previous cell #{um(outline.left - previous[0])} um, template #{um(previous[1])} um")
        end
        fault.call("pitch #{um(outline.width)} um, template #{um(dbu(width))} um") unless near(outline.width, dbu(width))
        unless near(outline.bottom, 0) && near(outline.height, dbu(@t.num('site', 'height')))
          fault.call("outline from y #{um(outline.bottom)} to #{um(outline.top)} um, not one row")
        end
        previous = [outline.left, dbu(width)]
        x0 = outline.left
        x1 = outline.right

        # Rails and wells of every cell
        half = @t.num('rails', 'width') / 2
        { 'VSS' => @t.num('rails', 'vss_y'), 'VDD' => @t.num('rails', 'vdd_y') }.each do |net, y|
          message = across(top, 'Metal1.drawing', "#{net} rail", x0, x1, y - half, y + half)
          fault.call(message) if message
        end
        nwell = @t.pair('nwell', 'y')
        message = across(top, 'NWell.drawing', 'NWell', x0, x1, *nwell)
        fault.call(message) if message
        next if kind == :end

        # Ties, implants, the data track and the Z strap of taps and slices
        rows = [['Activ.drawing', 'ptap1 row', @t.pair('ptap', 'activ_y')],
                ['Activ.drawing', 'ntap1 row', @t.pair('ntap', 'activ_y')],
                ['pSD.drawing', 'ptap1 pSD', @t.pair('ptap', 'psd_y')],
                ['pSD.drawing', 'PMOS pSD', @t.pair('psd', 'y')]]
        rows.each do |layer, what, (low, high)|
          message = across(top, layer, what, x0, x1, low, high)
          fault.call(message) if message
        end
        data_y = @t.num('data_track', 'y')
        data_half = @t.num('data_track', 'width') / 2
        message = across(top, 'Metal2.drawing', 'data track', x0, x1, data_y - data_half, data_y + data_half)
        fault.call(message) if message
        z_y = @t.num('z_strap', 'y')
        z_half = @t.num('z_strap', 'width') / 2
        message = across(top, 'Metal3.drawing', 'Z strap', x0, x1, z_y - z_half, z_y + z_half)
        fault.call(message) if message
        next unless kind == :slice

        # The slice's own EN track: a vertical Metal2 box of the track's width and extent
        track_half = dbu(@t.num('en_track', 'width') / 2)
        track_y = @t.pair('en_track', 'y').map { |v| dbu(v) }
        tracks = boxes(top, 'Metal2.drawing').select do |box|
          box.left >= x0 && box.right <= x1 && near(box.width, 2 * track_half) &&
            near(box.bottom, track_y[0]) && near(box.top, track_y[1])
        end
        want = x0 + dbu(@t.num('slices', entry, 'en_x'))
        label = "EN#{enables}"
        enables += 1
        if tracks.size != 1
          fault.call("#{tracks.size} EN tracks of the template's width and extent, not one " \
                     "(template x #{um(want - x0)} um from the slice's left edge)")
          next
        end
        track = tracks.first
        centre = (track.left + track.right) / 2
        unless near(centre, want)
          fault.call("EN track at x #{um(centre - x0)} um from the slice's left edge, template #{um(want - x0)} um")
        end
        named = texts(top, 'Metal2.text').select { |text| track.contains?(RBA::Point.new(text.x, text.y)) }
        unless named.map(&:string) == [label]
          fault.call("EN track named #{named.map(&:string).inspect}, not #{label}")
        end
      end
      faults
    end
  end
end

Swd.run do
  template = Swd::Template.new(Swd.arg('template'))
  kit = Swd::Kit.new(ENV['PDK_ROOT'], template['kit'].to_s)
  folder = Swd.arg('gds')
  names = $stacks.to_s.empty? ? template['stacks'].keys : $stacks.to_s.split(',')
  deck = Swd::PitchDeck.new(kit, template)
  failed = 0
  names.each do |stack|
    faults = deck.check(stack, File.join(folder, "#{stack}.gds"))
    faults.each { |fault| puts "FAIL #{fault}" }
    if faults.empty?
      puts "clean #{stack}: every cell as the template draws it"
    else
      puts "failed #{stack}: #{faults.size} faults"
      failed += 1
    end
  end
  exit(failed.zero? ? 0 : 1)
end
