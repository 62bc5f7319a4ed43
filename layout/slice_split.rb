# Split-gate slice: Z = EN ? A : z, with NAND(A, EN) on the final PMOS and NOR(A, ENB) on the final
# NMOS. doc/slices.md describes the floorplan.

module Swd
  def self.draw_slice_split(cv, params)
    fingers = Integer(params.fetch('fingers'))
    raise LayoutError, "fingers must be even and 2 or more, got #{fingers}" if fingers < 2 || fingers.odd?
    wn, wp, length = Swd.device_sizes(cv, params)

    t = cv.template
    pitch, en_x = Swd.slice_topology(cv, 'split_gate')

    contact = cv.rule('Cnt_a')
    activ_over_contact = cv.rule('Cnt_c')
    poly_over_contact = cv.rule('Cnt_d')
    contact_to_gate = cv.rule('Cnt_f')
    endcap = cv.rule('Gat_c')
    poly_to_activ = cv.rule('Gat_d')
    activ_space = cv.rule('Act_b')
    m1_space = cv.rule('M1_b')
    m1_endcap = cv.rule('M1_c1')
    m1_area = cv.rule('M1_d')
    via = cv.rule('V1_a')
    via_side = cv.rule('V1_c')
    via_end = cv.rule('V1_c1')
    m2_width = cv.rule('Mn_a')
    m2_space = cv.rule('Mn_b')
    m2_end = cv.rule('Vn_c1')
    m2_area = cv.rule('Mn_d')
    strip = cv.strip_width
    z_strip = [strip, via + 2 * via_side].max
    pad = contact + 2 * poly_over_contact
    pad_height = via + 2 * via_side
    pad_width = cv.snap_up([m1_area / pad_height, via + 2 * via_end].max)
    line_height = strip

    # Rows and the three bands of the gap
    yn0, yn1, yp0, yp1, y_low, y_mid, y_high = Swd.slice_bands(cv, wn, wp)
    if y_low - pad / 2 < yn1 + poly_to_activ - 1e-9 || y_high + pad / 2 > yp0 - poly_to_activ + 1e-9
      raise LayoutError, 'the gate bridges in the outer bands come within Gat.d of the diffusion'
    end

    # Columns, left to right: NAND a0..a2, final f0..f[fingers], NOR k0..k2, inverter i0, i1. Neighbouring
    # strips sit one diffusion space apart, which is one column pitch as well.
    column_pitch = contact + 2 * contact_to_gate + length
    activ_end = activ_over_contact + contact / 2
    break_pitch = 2 * activ_end + activ_space
    counts = [3, fingers + 1, 3, 2]
    span = counts.sum { |n| (n - 1) * column_pitch } + (counts.size - 1) * break_pitch + 2 * activ_end
    needed_width, = Swd.row_width(cv, span)
    raise LayoutError, "the slice needs #{needed_width.round(3)} um, more than its pitch #{pitch}" if
      needed_width > pitch + 1e-9
    x = cv.snap((pitch - span) / 2) + activ_end
    strips = counts.map do |n|
      columns = (0...n).map { |j| x + j * column_pitch }
      x = columns.last + break_pitch
      columns
    end
    nand, final, nor, inverter = strips
    a0, a1, a2 = nand
    k0, k1, k2 = nor
    i0, i1 = inverter
    z_columns = final.each_with_index.select { |_, j| j.odd? }.map(&:first)
    f_first = final.first
    f_last = final.last
    gate_left = ->(column) { column + contact / 2 + contact_to_gate }

    # Metal1 beside the pads of the middle band
    if column_pitch - pad_width / 2 - strip / 2 < m1_space - 1e-9
      raise LayoutError, "a #{pad_width} um pad in the middle band comes within M1.b of the next column"
    end
    if a0 - pad_width / 2 < m1_space / 2 - 1e-9 || i1 + pad_width / 2 > pitch - m1_space / 2 + 1e-9
      raise LayoutError, 'an EN pad comes within M1.b / 2 of the cell edge'
    end

    # Metal2: A risers, Z pads, the EN bar and track, each clear of the others
    band = t.pair('metal2_band_y')
    track_y = t.pair('en_track', 'y')
    track_width = t.num('en_track', 'width')
    data_y = t.num('data_track', 'y')
    data_width = t.num('data_track', 'width')
    riser_bottom = y_mid - via / 2 - m2_end
    z_pad_height = cv.snap_up([m2_area / m2_width, via + 2 * m2_end].max)
    z_pad_bottom = y_mid - z_pad_height / 2
    bar = [band[0], band[0] + m2_width]
    if bar[1] + m2_space > [riser_bottom, z_pad_bottom].min + 1e-9
      raise LayoutError, 'the EN bar comes within Mn.b of the A risers or the Z pads'
    end
    en_piece_half = via / 2 + m2_end
    en_reach = [[en_x - track_width / 2, i1 - en_piece_half].min, [en_x + track_width / 2, i1 + en_piece_half].max]
    others = [a2, k0].map { |c| [c - m2_width / 2, c + m2_width / 2] } +
             z_columns.map { |c| [c - m2_width / 2, c + m2_width / 2] }
    if en_x < a0 || others.any? { |lo, hi| en_reach[0] < hi + m2_space - 1e-9 && en_reach[1] > lo - m2_space + 1e-9 } ||
       en_reach[1] > pitch - m2_space / 2 + 1e-9
      raise LayoutError, "EN track at x #{en_x} comes within Mn.b of the A or Z metal, or of the cell edge"
    end
    raise LayoutError, 'the EN track does not reach the EN bar' if track_y[0] > bar[1] - 1e-9

    # Z strap over the via stacks
    z_y = t.num('z_strap', 'y')
    z_width = t.num('z_strap', 'width')
    z_rect = [0, z_y - z_width / 2, pitch, z_y + z_width / 2]
    if y_mid - via / 2 - cv.rule('Mn_c') < z_rect[1] - 1e-9 || y_mid + via / 2 + cv.rule('Mn_c') > z_rect[3] + 1e-9
      raise LayoutError, "the Z strap from y #{z_rect[1].round(3)} to #{z_rect[3].round(3)} misses the via stacks"
    end

    cv.row_frame(pitch)

    # Diffusion
    strips.each do |columns|
      [[yn0, yn1], [yp0, yp1]].each do |y0, y1|
        cv.box('Activ.drawing', columns.first - activ_end, y0, columns.last + activ_end, y1)
      end
    end

    # Contact columns: signal drains keep clear of the rails, rail columns of the lines that pass
    # over them in the outer bands
    half_rail = t.num('rails', 'width') / 2
    vss_y = t.num('rails', 'vss_y')
    vdd_y = t.num('rails', 'vdd_y')
    n_range = [yn0 + activ_over_contact, yn1 - activ_over_contact]
    p_range = [yp0 + activ_over_contact, yp1 - activ_over_contact]
    n_signal_low = vss_y + half_rail + m1_space + m1_endcap
    p_signal_high = vdd_y - half_rail - m1_space - m1_endcap
    n_under_line = y_low - line_height / 2 - m1_space - m1_endcap
    p_over_line = y_high + line_height / 2 + m1_space + m1_endcap
    n_rails = [a0, f_last, k0, k2, i1] + final.each_with_index.select { |_, j| j.even? }.map(&:first)
    p_rails = [a0, a2, f_first, k2, i1] + final.each_with_index.select { |_, j| j.even? }.map(&:first)
    n_signals = [a2, k1, i0] + z_columns
    p_signals = [a1, k0, i0] + z_columns
    n_strips = {}
    p_strips = {}
    n_rails.uniq.each do |c|
      high = [f_last, k0].include?(c) ? [n_range[1], n_under_line].min : n_range[1]
      n_strips[c] = cv.contact_column(c, n_range[0], high)
      cv.box('Metal1.drawing', c - strip / 2, vss_y, c + strip / 2, n_strips[c][1] + m1_endcap)
    end
    p_rails.uniq.each do |c|
      low = [a2, f_first].include?(c) ? [p_range[0], p_over_line].max : p_range[0]
      p_strips[c] = cv.contact_column(c, low, p_range[1])
      cv.box('Metal1.drawing', c - strip / 2, p_strips[c][0] - m1_endcap, c + strip / 2, vdd_y)
    end
    n_signals.each { |c| n_strips[c] = cv.contact_column(c, [n_range[0], n_signal_low].max, n_range[1]) }
    p_signals.each { |c| p_strips[c] = cv.contact_column(c, p_range[0], [p_range[1], p_signal_high].min) }
    vertical = lambda do |c, y0, y1, width = strip|
      cv.box('Metal1.drawing', c - width / 2, y0, c + width / 2, y1)
    end

    # Drains that cross the gap: Z columns and the inverter
    z_columns.each { |c| vertical.call(c, n_strips[c][0] - m1_endcap, p_strips[c][1] + m1_endcap, z_strip) }
    vertical.call(i0, n_strips[i0][0] - m1_endcap, p_strips[i0][1] + m1_endcap)

    # PG: a2 up to the lower band, a1 down to it, and the upper band over to the final's left rail
    low_line = [y_low - line_height / 2, y_low + line_height / 2]
    high_line = [y_high - line_height / 2, y_high + line_height / 2]
    vertical.call(a2, n_strips[a2][0] - m1_endcap, low_line[1])
    vertical.call(a1, low_line[0], p_strips[a1][1] + m1_endcap)
    cv.box('Metal1.drawing', a1 - strip / 2, low_line[0], a2 + strip / 2, low_line[1])
    cv.box('Metal1.drawing', a1 - strip / 2, high_line[0], f_first + contact / 2 + m1_endcap, high_line[1])

    # NG: k1 up to the upper band, k0 down to it, and the lower band over to the final's right rail
    vertical.call(k1, n_strips[k1][0] - m1_endcap, high_line[1])
    vertical.call(k0, high_line[0], p_strips[k0][1] + m1_endcap)
    cv.box('Metal1.drawing', k0 - strip / 2, high_line[0], k1 + strip / 2, high_line[1])
    cv.box('Metal1.drawing', f_last - contact / 2 - m1_endcap, low_line[0], k1 + strip / 2, low_line[1])

    # ENB: from the inverter's drain to the NOR's ENB contact on k2, in the middle band
    cv.box('Metal1.drawing', k2 - contact / 2 - m1_endcap, y_mid - line_height / 2, i0 + strip / 2,
           y_mid + line_height / 2)

    # Poly. The NAND, NOR and inverter gates run through the gap; the final gates stop at the bridges.
    n_poly = yn0 - endcap
    p_poly = yp1 + endcap
    nand_en, nand_a = gate_left.call(a0), gate_left.call(a1)
    nor_a, nor_enb = gate_left.call(k0), gate_left.call(k1)
    inverter_en = gate_left.call(i0)
    [nand_en, nand_a, nor_a, nor_enb, inverter_en].each do |g|
      cv.box('GatPoly.drawing', g, n_poly, g + length, p_poly)
    end
    final_gates = final[0...-1].map { |c| gate_left.call(c) }
    final_gates.each do |g|
      cv.box('GatPoly.drawing', g, n_poly, g + length, y_low + pad / 2)
      cv.box('GatPoly.drawing', g, y_high - pad / 2, g + length, p_poly)
    end
    cv.box('GatPoly.drawing', final_gates.first, y_low - pad / 2, f_last + pad / 2, y_low + pad / 2)
    cv.box('GatPoly.drawing', f_first - pad / 2, y_high - pad / 2, final_gates.last + length, y_high + pad / 2)

    # Gate contacts on the outer columns: EN at a0 and i1, A at a2 and k0, ENB at k2 in the middle
    # band; PG at the final's left rail in the upper band and NG at its right rail in the lower band
    mid_contacts = { a0 => nand_en + length, a2 => nand_a, k0 => nor_a + length, k2 => nor_enb, i1 => inverter_en }
    mid_contacts.each do |c, gate_edge|
      cv.box('GatPoly.drawing', [c - pad / 2, gate_edge].min, y_mid - pad / 2, [c + pad / 2, gate_edge].max,
             y_mid + pad / 2)
    end
    gate_contacts = mid_contacts.keys.map { |c| [c, y_mid] } + [[f_first, y_high], [f_last, y_low]]
    gate_contacts.each do |c, y|
      cv.box('Cont.drawing', c - contact / 2, y - contact / 2, c + contact / 2, y + contact / 2)
    end

    # Pads with a via each: EN at a0 and i1, A at a2 and k0
    [a0, a2, k0, i1].each do |c|
      cv.box('Metal1.drawing', c - pad_width / 2, y_mid - pad_height / 2, c + pad_width / 2, y_mid + pad_height / 2)
      cv.box('Via1.drawing', c - via / 2, y_mid - via / 2, c + via / 2, y_mid + via / 2)
    end

    # Z: a via stack up to the strap on each Z column
    z_columns.each do |c|
      cv.box('Via1.drawing', c - via / 2, y_mid - via / 2, c + via / 2, y_mid + via / 2)
      cv.box('Metal2.drawing', c - m2_width / 2, z_pad_bottom, c + m2_width / 2, z_pad_bottom + z_pad_height)
      cv.box('Via2.drawing', c - via / 2, y_mid - via / 2, c + via / 2, y_mid + via / 2)
    end

    # A: the data track and a riser to each A contact
    a_rect = [0, data_y - data_width / 2, pitch, data_y + data_width / 2]
    cv.box('Metal2.drawing', *a_rect)
    [a2, k0].each { |c| cv.box('Metal2.drawing', c - m2_width / 2, riser_bottom, c + m2_width / 2, a_rect[3]) }

    # EN: a jog down from a0, the bar, the track, and a piece from i1 to the track
    top = y_mid + via / 2 + m2_end
    cv.box('Metal2.drawing', a0 - m2_width / 2, bar[0], a0 + m2_width / 2, top)
    cv.box('Metal2.drawing', a0 - m2_width / 2, bar[0], en_x + track_width / 2, bar[1])
    en_rect = [en_x - track_width / 2, track_y[0], en_x + track_width / 2, track_y[1]]
    cv.box('Metal2.drawing', *en_rect)
    cv.box('Metal2.drawing', en_reach[0], y_mid - m2_width / 2, en_reach[1], y_mid + m2_width / 2)

    # Z strap
    cv.box('Metal3.drawing', *z_rect)

    cv.pin('Metal2', 'A', a_rect)
    cv.pin('Metal2', 'EN', en_rect)
    cv.pin('Metal3', 'Z', z_rect)
  end
end
