# Split-gate slice: Z = EN ? A : z, with NAND(A, EN) on the final PMOS and NOR(A, ENB) on the final
# NMOS. doc/slices.md describes the floorplan.

module Swd
  def self.draw_slice_split(cv, params)
    fingers = Integer(params.fetch('fingers'))
    raise LayoutError, "fingers must be even and 2 or more, got #{fingers}" if fingers < 2 || fingers.odd?
    drivers = Integer(params.fetch('drivers', 1))
    raise LayoutError, "drivers must be 1 or more, got #{drivers}" if drivers < 1
    wn, wp, length = Swd.device_sizes(cv, params)

    t = cv.template
    pitch, en_x = Swd.slice_topology(cv, params.fetch('topology', 'split_gate'))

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

    # Columns, left to right: the NAND, the final pair, the NOR and the inverter i0, i1. Neighbouring
    # strips sit one diffusion space apart, which is one column pitch as well. The NAND and the NOR
    # are mirrored pairs of the x1 gate, 2 * drivers + 1 columns each.
    column_pitch = contact + 2 * contact_to_gate + length
    activ_end = activ_over_contact + contact / 2
    break_pitch = 2 * activ_end + activ_space
    gate_columns = 2 * drivers + 1
    counts = [gate_columns, fingers + 1, gate_columns, 2]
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
    i0, i1 = inverter
    z_columns = final.each_with_index.select { |_, j| j.odd? }.map(&:first)
    f_first = final.first
    f_last = final.last
    gate_left = ->(column) { column + contact / 2 + contact_to_gate }
    pick = ->(columns, &test) { columns.each_with_index.select { |_, j| test.call(j) }.map(&:first) }

    # Roles of column j in the mirrored gates. NAND: EN contact at j % 4 == 0, A contact and NMOS PG
    # at j % 4 == 2, PMOS PG at odd j. NOR: A contact and PMOS NG at j % 4 == 0, ENB contact and
    # PMOS VDD at j % 4 == 2, NMOS NG at odd j.
    nand_en = pick.call(nand) { |j| (j % 4).zero? }
    nand_a = pick.call(nand) { |j| j % 4 == 2 }
    nand_pg_pmos = pick.call(nand) { |j| j.odd? }
    nor_a = pick.call(nor) { |j| (j % 4).zero? }
    nor_enb = pick.call(nor) { |j| j % 4 == 2 }
    nor_ng_nmos = pick.call(nor) { |j| j.odd? }
    nor_vdd = nor_enb

    # ENB reaches the NOR's inner contacts on a Metal2 line under the A risers, landing on the
    # inverter's drain. The ENB line keeps the EN track away from the inverter, so the inverter's EN
    # contact drops to the EN bar instead of reaching across to the track.
    enb_on_metal2 = drivers > 1

    # Metal1 beside the pads of the middle band
    if column_pitch - pad_width / 2 - strip / 2 < m1_space - 1e-9
      raise LayoutError, "a #{pad_width} um pad in the middle band comes within M1.b of the next column"
    end

    # The outer EN pads stand upright where a flat pad would come within M1.b / 2 of the cell edge.
    # No band line passes the outer columns, so only the rails above and below limit their height.
    upright_width = via + 2 * via_end
    upright = [upright_width, 2 * cv.snap_up([m1_area / upright_width, pad_height].max / 2)]
    pad_size = Hash.new([pad_width, pad_height])
    { nand.first => nand.first, i1 => pitch - i1 }.each do |c, to_edge|
      next if to_edge - pad_width / 2 >= m1_space / 2 - 1e-9
      raise LayoutError, 'an EN pad comes within M1.b / 2 of the cell edge' if
        to_edge - upright[0] / 2 < m1_space / 2 - 1e-9
      pad_size[c] = upright
    end

    # Metal2: A risers, Z pads, the EN bar and track, and the ENB line, each clear of the others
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
    enb_line = [bar[1] + m2_space, bar[1] + m2_space + m2_width]
    landing_end = i0 + via / 2 + m2_end
    if enb_on_metal2
      raise LayoutError, 'the ENB line comes within Mn.b of the A risers' if enb_line[1] + m2_space > riser_bottom + 1e-9
      if i1 - m2_width / 2 < landing_end + m2_space - 1e-9
        raise LayoutError, "the inverter's EN jog comes within Mn.b of the ENB landing"
      end
    end
    en_piece_half = via / 2 + m2_end
    en_reach = if enb_on_metal2
                 [en_x - track_width / 2, en_x + track_width / 2]
               else
                 [[en_x - track_width / 2, i1 - en_piece_half].min, [en_x + track_width / 2, i1 + en_piece_half].max]
               end
    others = (nand_a + nor_a + z_columns).map { |c| [c - m2_width / 2, c + m2_width / 2] }
    if enb_on_metal2
      others += nor_enb.map { |c| [c - m2_width / 2, c + m2_width / 2] }
      others << [nor_enb.first - m2_width / 2, landing_end]
    end
    if en_x < nand.first - 1e-9 || others.any? { |lo, hi| en_reach[0] < hi + m2_space - 1e-9 && en_reach[1] > lo - m2_space + 1e-9 } ||
       en_reach[1] > pitch - m2_space / 2 + 1e-9
      raise LayoutError, "EN track at x #{en_x} comes within Mn.b of the A, Z or ENB metal, or of the cell edge"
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

    # Spans of the PG line in the lower band and the NG line in the upper band
    nand_low = [nand_pg_pmos.first, [nand_pg_pmos.last, nand_a.last].max]
    nor_high = [nor.first, [nor_ng_nmos.last, nor_a.last].max]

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
    final_rails = pick.call(final) { |j| j.even? }
    n_rails = nand_en + [f_last] + nor + [i1] + final_rails
    n_rails -= nor_ng_nmos
    p_rails = nand + [f_first] + nor_vdd + [i1] + final_rails
    p_rails -= nand_pg_pmos
    n_low = [f_last, nor.first] + nand_en.select { |c| c > nand_low[0] && c < nand_low[1] }
    p_high = [nand.last, f_first] + nor_vdd.select { |c| c > nor_high[0] && c < nor_high[1] }
    n_signals = nand_a + nor_ng_nmos + [i0] + z_columns
    p_signals = nand_pg_pmos + nor_a + [i0] + z_columns
    n_strips = {}
    p_strips = {}
    n_rails.uniq.each do |c|
      high = n_low.include?(c) ? [n_range[1], n_under_line].min : n_range[1]
      n_strips[c] = cv.contact_column(c, n_range[0], high)
      cv.box('Metal1.drawing', c - strip / 2, vss_y, c + strip / 2, n_strips[c][1] + m1_endcap)
    end
    p_rails.uniq.each do |c|
      low = p_high.include?(c) ? [p_range[0], p_over_line].max : p_range[0]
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

    # PG: NMOS drains up to the lower band, PMOS drains down to it, and the upper band from the last
    # PMOS drain over to the final's left rail
    low_line = [y_low - line_height / 2, y_low + line_height / 2]
    high_line = [y_high - line_height / 2, y_high + line_height / 2]
    nand_a.each { |c| vertical.call(c, n_strips[c][0] - m1_endcap, low_line[1]) }
    nand_pg_pmos.each { |c| vertical.call(c, low_line[0], p_strips[c][1] + m1_endcap) }
    cv.box('Metal1.drawing', nand_low[0] - strip / 2, low_line[0], nand_low[1] + strip / 2, low_line[1])
    cv.box('Metal1.drawing', nand_pg_pmos.last - strip / 2, high_line[0], f_first + contact / 2 + m1_endcap,
           high_line[1])

    # NG: NMOS drains up to the upper band, PMOS drains down to it, and the lower band from the first
    # NMOS drain over to the final's right rail
    nor_ng_nmos.each { |c| vertical.call(c, n_strips[c][0] - m1_endcap, high_line[1]) }
    nor_a.each { |c| vertical.call(c, high_line[0], p_strips[c][1] + m1_endcap) }
    cv.box('Metal1.drawing', nor_high[0] - strip / 2, high_line[0], nor_high[1] + strip / 2, high_line[1])
    cv.box('Metal1.drawing', f_last - contact / 2 - m1_endcap, low_line[0], nor_ng_nmos.first + strip / 2, low_line[1])

    # ENB: on Metal1 in the middle band when the NOR's outer column is its only ENB contact
    unless enb_on_metal2
      cv.box('Metal1.drawing', nor.last - contact / 2 - m1_endcap, y_mid - line_height / 2, i0 + strip / 2,
             y_mid + line_height / 2)
    end

    # Poly. The NAND, NOR and inverter gates run through the gap; the final gates stop at the bridges.
    n_poly = yn0 - endcap
    p_poly = yp1 + endcap
    full_gates = (nand[0...-1] + nor[0...-1] + [i0]).map { |c| gate_left.call(c) }
    full_gates.each { |g| cv.box('GatPoly.drawing', g, n_poly, g + length, p_poly) }
    final_gates = final[0...-1].map { |c| gate_left.call(c) }
    final_gates.each do |g|
      cv.box('GatPoly.drawing', g, n_poly, g + length, y_low + pad / 2)
      cv.box('GatPoly.drawing', g, y_high - pad / 2, g + length, p_poly)
    end
    cv.box('GatPoly.drawing', final_gates.first, y_low - pad / 2, f_last + pad / 2, y_low + pad / 2)
    cv.box('GatPoly.drawing', f_first - pad / 2, y_high - pad / 2, final_gates.last + length, y_high + pad / 2)

    # Gate contacts in the middle band over the even columns of the NAND and NOR, each joining the
    # gates on both sides, and over i1; PG at the final's left rail in the upper band and NG at its
    # right rail in the lower band
    mid_contacts = (nand.each_with_index.select { |_, j| j.even? } +
                    nor.each_with_index.select { |_, j| j.even? }).map(&:first) + [i1]
    mid_contacts.each do |c|
      x0 = c - pad / 2
      x1 = c + pad / 2
      left = strips.find { |columns| columns.include?(c) }
      x0 = [x0, gate_left.call(left[left.index(c) - 1])].min if left.index(c).positive?
      x1 = [x1, gate_left.call(c) + length].max if c != left.last
      cv.box('GatPoly.drawing', x0, y_mid - pad / 2, x1, y_mid + pad / 2)
    end
    gate_contacts = mid_contacts.map { |c| [c, y_mid] } + [[f_first, y_high], [f_last, y_low]]
    gate_contacts.each do |c, y|
      cv.box('Cont.drawing', c - contact / 2, y - contact / 2, c + contact / 2, y + contact / 2)
    end

    # Pads with a via each: EN, A, and ENB when it runs on Metal2
    via_pads = nand + nor_a + [i1]
    via_pads -= nand_pg_pmos
    via_pads += nor_enb if enb_on_metal2
    via_pads.each do |c|
      width, height = pad_size[c]
      if y_mid - height / 2 < n_strips[c][1] + m1_endcap + m1_space - 1e-9 ||
         y_mid + height / 2 > p_strips[c][0] - m1_endcap - m1_space + 1e-9
        raise LayoutError, "the upright pad at x #{c.round(3)} comes within M1.b of a rail column"
      end
      cv.box('Metal1.drawing', c - width / 2, y_mid - height / 2, c + width / 2, y_mid + height / 2)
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
    (nand_a + nor_a).each { |c| cv.box('Metal2.drawing', c - m2_width / 2, riser_bottom, c + m2_width / 2, a_rect[3]) }

    # EN: a jog down from each NAND contact, the bar and the track. The inverter's contact reaches
    # the track through a piece in the middle band, or with ENB on Metal2 through a jog to the bar.
    top = y_mid + via / 2 + m2_end
    en_jogs = enb_on_metal2 ? nand_en + [i1] : nand_en
    en_jogs.each { |c| cv.box('Metal2.drawing', c - m2_width / 2, bar[0], c + m2_width / 2, top) }
    bar_right = enb_on_metal2 ? [i1 + m2_width / 2, en_x + track_width / 2].max : en_x + track_width / 2
    cv.box('Metal2.drawing', nand.first - m2_width / 2, bar[0], bar_right, bar[1])
    en_rect = [en_x - track_width / 2, track_y[0], en_x + track_width / 2, track_y[1]]
    cv.box('Metal2.drawing', *en_rect)
    cv.box('Metal2.drawing', en_reach[0], y_mid - m2_width / 2, en_reach[1], y_mid + m2_width / 2) unless enb_on_metal2

    # ENB on Metal2: a jog down from each NOR contact, the line, and a via onto the inverter's drain
    if enb_on_metal2
      nor_enb.each { |c| cv.box('Metal2.drawing', c - m2_width / 2, enb_line[0], c + m2_width / 2, top) }
      cv.box('Metal2.drawing', nor_enb.first - m2_width / 2, enb_line[0], landing_end, enb_line[1])
      landing_y = (enb_line[0] + enb_line[1]) / 2
      cv.box('Via1.drawing', i0 - via / 2, landing_y - via / 2, i0 + via / 2, landing_y + via / 2)
      cv.box('Metal1.drawing', i0 - via / 2 - via_side, landing_y - via / 2 - via_end, i0 + via / 2 + via_side,
             landing_y + via / 2 + via_end)
    end

    # Z strap
    cv.box('Metal3.drawing', *z_rect)

    cv.pin('Metal2', 'A', a_rect)
    cv.pin('Metal2', 'EN', en_rect)
    cv.pin('Metal3', 'Z', z_rect)
  end
end
