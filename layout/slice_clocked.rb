# Clocked-CMOS slice: Z = EN ? A : z.
#
# Three diffusion strips share the row. On the left the input inverter makes AB, on the right the
# enable inverter makes ENB, and in between the final stage holds its stacks (four per side in x1)
# in the order rail, data gate, stack node, enable gate, Z, mirrored. The stack nodes carry no
# contact. The larger slices scale the final stage and give the input inverter one finger per
# driver, its sources and drains alternating from the left, and keep the single enable inverter. The
# enable devices sit next to Z so that a disabled slice shows Z only their drains, and AB edges on
# a disabled slice do not couple into Z. Enable gates are split in the gap between the rows: their
# NMOS halves are contacted in the lower band and joined on a Metal2 EN bar, their PMOS halves in
# the upper band on a Metal2 ENB bar. The data gates are contacted in the middle band on the Metal1
# AB line. Z leaves each drain column through a via stack to the Metal3 strap, so no Metal1
# crosses the gap there.

module Swd
  def self.draw_slice_clocked(cv, params)
    stacks = Integer(params.fetch('stacks'))
    raise LayoutError, "stacks must be even and 2 or more, got #{stacks}" if stacks < 2 || stacks.odd?
    drivers = Integer(params.fetch('drivers', 1))
    raise LayoutError, "drivers must be 1 or more, got #{drivers}" if drivers < 1
    wn, wp, length = Swd.device_sizes(cv, params)

    t = cv.template
    pitch, en_x = Swd.slice_topology(cv, params.fetch('topology', 'clocked'))

    contact = cv.rule('Cnt_a')
    activ_over_contact = cv.rule('Cnt_c')
    poly_over_contact = cv.rule('Cnt_d')
    contact_to_gate = cv.rule('Cnt_f')
    endcap = cv.rule('Gat_c')
    poly_space = cv.rule('Gat_b')
    activ_space = cv.rule('Act_b')
    m1_space = cv.rule('M1_b')
    m1_endcap = cv.rule('M1_c1')
    m1_area = cv.rule('M1_d')
    via = cv.rule('V1_a')
    via_side = cv.rule('V1_c')
    via_end = cv.rule('V1_c1')
    metal_space = cv.rule('Mn_b')
    metal_side = cv.rule('Mn_c')
    metal_end = cv.rule('Vn_c1')
    metal_area = cv.rule('Mn_d')
    strip = cv.strip_width
    via_strip = via + 2 * via_side + 0.03
    bar = via + 2 * metal_side

    # Rows and the three bands of the gap
    yn0, yn1, yp0, yp1, y_low, y_mid, y_high = Swd.slice_bands(cv, wn, wp)
    pad_height = via + 2 * via_side
    line_height = strip
    pad_width = cv.snap_up([m1_area / pad_height, via + 2 * via_end].max)

    # Columns, left to right
    gate_pitch = length + poly_space
    column_to_gate = contact / 2 + contact_to_gate + length / 2
    activ_end = contact / 2 + activ_over_contact

    source_in = cv.snap_up([m1_space / 2 + pad_width - via / 2 - via_end, activ_space / 2 + activ_end].max)
    input_columns = (0..drivers).map { |i| source_in + 2 * i * column_to_gate }
    input_sources = input_columns.each_with_index.select { |_, i| i.even? }.map(&:first)
    input_drains = input_columns - input_sources
    first = input_columns.last + 2 * activ_end + activ_space
    columns = (0..stacks).map { |j| first + j * (2 * column_to_gate + gate_pitch) }
    source_en = cv.snap(en_x)
    drain_en = source_en - 2 * column_to_gate
    if drain_en - activ_end - activ_space < columns.last + activ_end - 1e-9 ||
       drain_en - via_strip / 2 - m1_space < columns.last + contact / 2 + m1_endcap - 1e-9
      raise LayoutError, "EN track at x #{en_x} leaves no room for the final stage"
    end
    if source_en + activ_end + activ_space / 2 > pitch + 1e-9
      raise LayoutError, "the slice needs more than its pitch #{pitch}"
    end

    # Gates of the final stage, each with the column its contact bridges to: data at the rail
    # column, enable at the Z column
    gates = []
    columns.each_cons(2).with_index do |(left, right), j|
      a = left + column_to_gate - length / 2
      b = right - column_to_gate - length / 2
      rail, z = j.even? ? [left, right] : [right, left]
      data, enable = j.even? ? [a, b] : [b, a]
      gates << [:data, data, rail]
      gates << [:enable, enable, z]
    end
    z_columns = columns.each_with_index.select { |_, j| j.odd? }.map(&:first)

    cv.row_frame(pitch)

    # Diffusion
    [[yn0, yn1], [yp0, yp1]].each do |y0, y1|
      cv.box('Activ.drawing', source_in - activ_end, y0, input_columns.last + activ_end, y1)
      cv.box('Activ.drawing', columns.first - activ_end, y0, columns.last + activ_end, y1)
      cv.box('Activ.drawing', drain_en - activ_end, y0, source_en + activ_end, y1)
    end

    # Contact columns stop clear of the pads in the gap
    half_rail = t.num('rails', 'width') / 2
    vss_top = t.num('rails', 'vss_y') + half_rail
    vdd_bottom = t.num('rails', 'vdd_y') - half_rail
    n_range = [yn0 + activ_over_contact, yn1 - activ_over_contact]
    p_range = [yp0 + activ_over_contact, yp1 - activ_over_contact]
    p_clear = y_high + pad_height / 2 + m1_space + m1_endcap
    n_clear = y_low - pad_height / 2 - m1_space - m1_endcap
    strips = {}
    rails = input_sources + [source_en] + columns.each_with_index.select { |_, j| j.even? }.map(&:first)
    drains = input_drains + [drain_en] + columns.each_with_index.select { |_, j| j.odd? }.map(&:first)
    low_pads = z_columns + [source_en]
    (rails + drains).each do |x|
      rail = rails.include?(x)
      n_high = low_pads.include?(x) ? [n_range[1], n_clear].min : n_range[1]
      n_low = rail ? n_range[0] : [n_range[0], vss_top + m1_space + m1_endcap].max
      p_low = z_columns.include?(x) ? [p_range[0], p_clear].max : p_range[0]
      p_high = rail ? p_range[1] : [p_range[1], vdd_bottom - m1_space - m1_endcap].min
      nc = cv.contact_column(x, n_low, n_high)
      pc = cv.contact_column(x, p_low, p_high)
      strips[x] = [[nc[0] - m1_endcap, nc[1] + m1_endcap], [pc[0] - m1_endcap, pc[1] + m1_endcap]]
    end
    rails.each do |x|
      n, p = strips[x]
      cv.box('Metal1.drawing', x - strip / 2, t.num('rails', 'vss_y'), x + strip / 2, n[1])
      cv.box('Metal1.drawing', x - strip / 2, p[0], x + strip / 2, t.num('rails', 'vdd_y'))
    end

    # Input and enable inverters: drains joined across the gap
    (input_drains.map { |x| [x, strip] } + [[drain_en, via_strip]]).each do |x, width|
      cv.box('Metal1.drawing', x - width / 2, strips[x][0][0], x + width / 2, strips[x][1][1])
    end

    # Z drains: a via stack on each row, up to the strap
    z_pad_width = cv.snap_up([metal_area / pad_height, via + 2 * metal_end].max)
    z_ys = []
    z_columns.each do |x|
      n, p = strips[x]
      yn_via = cv.snap((n[0] + n[1]) / 2)
      # The upper via sits as low as the ENB pad and bar above it allow, inside the strap
      yp_via = cv.snap_up([y_high + pad_height / 2 + m1_space + via_end + via / 2,
                           y_high + bar / 2 + metal_space + pad_height / 2].max)
      # The lower Metal1 reaches down towards VSS to meet M1.d
      n = [[n[0], vss_top + m1_space].min, n[1]]
      [[n, yn_via], [p, yp_via]].each do |(low, high), y|
        cv.box('Metal1.drawing', x - via_strip / 2, [low, y - via / 2 - via_end].min, x + via_strip / 2,
               [high, y + via / 2 + via_end].max)
        cv.box('Via1.drawing', x - via / 2, y - via / 2, x + via / 2, y + via / 2)
        cv.box('Metal2.drawing', x - z_pad_width / 2, y - pad_height / 2, x + z_pad_width / 2, y + pad_height / 2)
        cv.box('Via2.drawing', x - via / 2, y - via / 2, x + via / 2, y + via / 2)
        z_ys << y
      end
    end

    # Poly: input gates, enable gate, data and enable gates of the final stage
    pad = contact + 2 * poly_over_contact
    n_poly = yn0 - endcap
    p_poly = yp1 + endcap
    gates_in = input_columns[0...-1].map { |x| x + column_to_gate - length / 2 }
    gate_en = drain_en + column_to_gate - length / 2
    gates_in.each { |x| cv.box('GatPoly.drawing', x, n_poly, x + length, p_poly) }
    # The input fingers share one poly bar in the middle band, which passes under the AB line
    cv.box('GatPoly.drawing', source_in - pad / 2, y_mid - pad / 2, gates_in.last + length, y_mid + pad / 2)
    cv.box('GatPoly.drawing', gate_en, n_poly, gate_en + length, p_poly)
    cv.box('GatPoly.drawing', gate_en, y_low - pad / 2, source_en + pad / 2, y_low + pad / 2)

    gates.each do |kind, x, _|
      if kind == :data
        cv.box('GatPoly.drawing', x, n_poly, x + length, p_poly)
      else
        cv.box('GatPoly.drawing', x, n_poly, x + length, y_low + pad / 2)
        cv.box('GatPoly.drawing', x, y_high - pad / 2, x + length, p_poly)
      end
    end
    gates.select { |kind, _, _| kind == :enable }.each do |_, x, column|
      [y_low, y_high].each do |y|
        cv.box('GatPoly.drawing', [x, column - pad / 2].min, y - pad / 2, [x + length, column + pad / 2].max, y + pad / 2)
      end
    end
    gates.select { |kind, _, _| kind == :data }.each do |_, x, column|
      cv.box('GatPoly.drawing', [x, column - pad / 2].min, y_mid - pad / 2, [x + length, column + pad / 2].max, y_mid + pad / 2)
    end

    # Gate contacts
    data_columns = rails - input_sources - [source_en]
    gate_contacts = [[source_in, y_mid], [source_en, y_low]] +
                    z_columns.flat_map { |x| [[x, y_low], [x, y_high]] } +
                    data_columns.map { |x| [x, y_mid] }
    gate_contacts.each do |x, y|
      cv.box('Cont.drawing', x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2)
    end

    # Pads with a via each: A, the enable inverter's input, and the enable gates
    via_pad = lambda do |x, y, left, right|
      cv.box('Metal1.drawing', left, y - pad_height / 2, right, y + pad_height / 2)
      cv.box('Via1.drawing', x - via / 2, y - via / 2, x + via / 2, y + via / 2)
    end
    in_right = source_in + via / 2 + via_end
    via_pad.call(source_in, y_mid, in_right - pad_width, in_right)
    en_left = source_en - via / 2 - via_end
    via_pad.call(source_en, y_low, en_left, en_left + pad_width)
    z_columns.each do |x|
      [y_low, y_high].each { |y| via_pad.call(x, y, x - pad_width / 2, x + pad_width / 2) }
    end

    # AB line from the input inverter's drains to the data contacts
    cv.box('Metal1.drawing', input_drains.first - strip / 2, y_mid - line_height / 2, data_columns.last + contact / 2 + m1_endcap,
           y_mid + line_height / 2)

    # Metal2: EN and ENB bars, the ENB via, the EN track, the A jog and track
    en_bar_y = y_low
    enb_bar_y = y_high
    enb_via_x = drain_en
    cv.box('Via1.drawing', enb_via_x - via / 2, enb_bar_y - via / 2, enb_via_x + via / 2, enb_bar_y + via / 2)
    bar_left = z_columns.first - via / 2 - metal_end
    cv.box('Metal2.drawing', bar_left, en_bar_y - bar / 2, source_en, en_bar_y + bar / 2)
    cv.box('Metal2.drawing', bar_left, enb_bar_y - bar / 2, enb_via_x + via / 2 + metal_end, enb_bar_y + bar / 2)

    track_y = t.pair('en_track', 'y')
    track_width = t.num('en_track', 'width')
    en_rect = [en_x - track_width / 2, track_y[0], en_x + track_width / 2, track_y[1]]
    cv.box('Metal2.drawing', *en_rect)

    data_y = t.num('data_track', 'y')
    data_width = t.num('data_track', 'width')
    a_rect = [0, data_y - data_width / 2, pitch, data_y + data_width / 2]
    cv.box('Metal2.drawing', *a_rect)
    cv.box('Metal2.drawing', source_in - bar / 2, y_mid - via / 2 - metal_end, source_in + bar / 2, a_rect[3])

    # Z strap
    z_y = t.num('z_strap', 'y')
    z_width = t.num('z_strap', 'width')
    z_rect = [0, z_y - z_width / 2, pitch, z_y + z_width / 2]
    if z_ys.min - via / 2 - metal_side < z_rect[1] - 1e-9 || z_ys.max + via / 2 + metal_side > z_rect[3] + 1e-9
      raise LayoutError, "the Z strap from y #{z_rect[1].round(3)} to #{z_rect[3].round(3)} misses a via stack"
    end
    cv.box('Metal3.drawing', *z_rect)

    if track_y[1] + metal_space > a_rect[1] + 1e-9
      raise LayoutError, 'the EN track reaches within Mn.b of the data track'
    end

    cv.pin('Metal2', 'A', a_rect)
    cv.pin('Metal2', 'EN', en_rect)
    cv.pin('Metal3', 'Z', z_rect)
  end
end
