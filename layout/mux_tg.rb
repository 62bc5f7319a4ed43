# Transmission-gate mux: Y = !(S ? A1 : A0).
#
# Three diffusion strips share the row. The select inverter on the left makes SB, the middle strip
# holds both pass gates as A0, gate, X, gate, A1, and the output inverter on the right drives Y from
# X. The pass gates are split in the gap between the rows, where three poly lines run: S low, SB in
# the middle and S on top. SB leaves the first pass gate on the low line to a contact beside the
# select inverter's drain bar, and crosses to the second pass gate on the middle line. The top line
# joins the select gate, and the low line on the right is contacted between the middle and output
# strips. Both S contacts meet the S stripe on one Metal2 line, and X reaches the output gate on a
# second Metal2 line above it.

module Swd
  def self.draw_mux_tg(cv, params)
    wn, wp, length = Swd.device_sizes(cv, params)
    s_x = Swd.site_track(cv, params, 's_x')

    t = cv.template
    contact = cv.rule('Cnt_a')
    activ_over_contact = cv.rule('Cnt_c')
    poly_over_contact = cv.rule('Cnt_d')
    contact_to_activ = cv.rule('Cnt_e')
    contact_to_gate = cv.rule('Cnt_f')
    line = cv.rule('Gat_a')
    poly_space = cv.rule('Gat_b')
    endcap = cv.rule('Gat_c')
    poly_to_activ = cv.rule('Gat_d')
    activ_space = cv.rule('Act_b')
    m1_space = cv.rule('M1_b')
    m1_endcap = cv.rule('M1_c1')
    m1_area = cv.rule('M1_d')
    via = cv.rule('V1_a')
    via_side = cv.rule('V1_c')
    via_end = cv.rule('V1_c1')
    metal_space = cv.rule('Mn_b')
    metal_end = cv.rule('Vn_c1')
    metal_width = [cv.rule('Mn_a'), via + 2 * cv.rule('Mn_c')].max
    strip = cv.strip_width
    pad = contact + 2 * poly_over_contact
    via_strip = via + 2 * via_side
    via_long = via + 2 * via_end

    yn0, yn1, yp0, yp1 = Swd.device_rows(cv, wn, wp)

    # Poly lines in the gap: S low, SB middle, S top
    low = [yn1 + poly_to_activ, [yn1 + poly_to_activ + line, yn1 + endcap].max]
    top = [[yp0 - poly_to_activ - line, yp0 - endcap].min, yp0 - poly_to_activ]
    short = (low[1] + 2 * poly_space + line) - top[0]
    if short > 1e-9
      raise LayoutError, "gap #{(yp0 - yn1).round(3)} um between the rows is too small for three poly lines; " \
                         "wn + wp must shrink by #{short.round(3)}"
    end
    mid_low = [cv.snap((low[1] + top[0] - line) / 2), low[1] + poly_space].max
    mid = [mid_low, mid_low + line]

    # Columns, left to right
    column_to_gate = contact / 2 + contact_to_gate
    activ_end = contact / 2 + activ_over_contact
    pitch = 2 * column_to_gate + length
    inverter_width = 2 * activ_end + pitch
    pass_width = 2 * activ_end + 2 * pitch
    # SB is contacted right of the drain column, a poly space clear of the select gate
    sb_offset = [pad / 2 + poly_space - column_to_gate, 0].max
    left_gap = [activ_space, sb_offset + contact / 2 + m1_space + strip / 2 - 2 * activ_end].max
    # The S contact between the middle and output strips takes a via pad between two Metal1 columns
    right_gap = [activ_space, 2 * contact_to_activ + contact, pad + 2 * poly_to_activ,
                 strip + 2 * m1_space + via_strip - 2 * activ_end].max
    span = inverter_width + left_gap + pass_width + right_gap + inverter_width
    width, ax0 = Swd.row_width(cv, span)

    r0 = ax0 + activ_end
    d = r0 + pitch
    c0 = d + 2 * activ_end + left_gap
    c1 = c0 + pitch
    c2 = c1 + pitch
    o0 = c2 + 2 * activ_end + right_gap
    o1 = o0 + pitch
    gs, g1, g2, go = [r0, c0, c1, o0].map { |x| x + column_to_gate }
    strips = [[r0 - activ_end, d + activ_end], [c0 - activ_end, c2 + activ_end], [o0 - activ_end, o1 + activ_end]]
    sb_x = d + sb_offset
    s_right_x = cv.snap((c2 + o0) / 2)
    go_x = o0 - strip / 2 + via_strip / 2

    cv.row_frame(width)
    strips.each do |x0, x1|
      cv.box('Activ.drawing', x0, yn0, x1, yn1)
      cv.box('Activ.drawing', x0, yp0, x1, yp1)
    end

    # Contacts: rail columns run into the rails, the others are joined across the gap
    half_rail = t.num('rails', 'width') / 2
    vss_top = t.num('rails', 'vss_y') + half_rail
    vdd_bottom = t.num('rails', 'vdd_y') - half_rail
    n_strip = {}
    p_strip = {}
    [r0, o0, d, c0, c1, c2, o1].each do |x|
      rail = [r0, o0].include?(x)
      n_low = yn0 + activ_over_contact
      n_low = [n_low, vss_top + m1_space + m1_endcap].max unless rail
      p_high = yp1 - activ_over_contact
      p_high = [p_high, vdd_bottom - m1_space - m1_endcap].min unless rail
      nc = cv.contact_column(x, n_low, yn1 - activ_over_contact)
      pc = cv.contact_column(x, yp0 + activ_over_contact, p_high)
      n_strip[x] = [nc[0] - m1_endcap, nc[1] + m1_endcap]
      p_strip[x] = [pc[0] - m1_endcap, pc[1] + m1_endcap]
      if rail
        cv.box('Metal1.drawing', x - strip / 2, t.num('rails', 'vss_y'), x + strip / 2, n_strip[x][1])
        cv.box('Metal1.drawing', x - strip / 2, p_strip[x][0], x + strip / 2, t.num('rails', 'vdd_y'))
      else
        cv.box('Metal1.drawing', x - strip / 2, n_strip[x][0], x + strip / 2, p_strip[x][1])
      end
    end

    # Heights of the two Metal2 lines, S below X, both within the rail columns' gap
    pad_low = [r0, o0].map { |x| n_strip[x][1] }.max + m1_space
    pad_high = [r0, o0].map { |x| p_strip[x][0] }.min - m1_space
    y_s = cv.snap_up([pad_low + via_strip / 2, yn1 + contact_to_activ + contact / 2].max)
    y_x = y_s + metal_width + metal_space
    y_sb = cv.snap_up([yn1 + contact_to_activ + contact / 2, low[0] + pad / 2].max)
    y_low = cv.snap((low[0] + low[1]) / 2)
    if y_x + via_long / 2 > pad_high + 1e-9 || y_x + contact / 2 + contact_to_activ > yp0 + 1e-9
      raise LayoutError, "gap #{(yp0 - yn1).round(3)} um between the rows is too small for the S and X lines"
    end
    raise LayoutError, 'SB contact pad reaches the upper S line' if y_sb + pad / 2 + poly_space > top[0] + 1e-9
    if y_x - pad / 2 - poly_space < y_low + pad / 2 - 1e-9
      raise LayoutError, 'output gate contact reaches the lower S contact'
    end

    # Select inverter gate, with the S contact pad at r0
    n_poly = yn0 - endcap
    p_poly = yp1 + endcap
    cv.box('GatPoly.drawing', gs, n_poly, gs + length, p_poly)
    cv.box('GatPoly.drawing', r0 - pad / 2, y_s - pad / 2, gs + length, y_s + pad / 2)

    # Pass gates, split in the gap
    cv.box('GatPoly.drawing', g1, n_poly, g1 + length, mid[1])
    cv.box('GatPoly.drawing', g1, top[0], g1 + length, p_poly)
    cv.box('GatPoly.drawing', g2, n_poly, g2 + length, low[1])
    cv.box('GatPoly.drawing', g2, mid[0], g2 + length, p_poly)
    cv.box('GatPoly.drawing', gs, top[0], g1 + length, top[1])
    cv.box('GatPoly.drawing', g1, mid[0], g2 + length, mid[1])
    cv.box('GatPoly.drawing', sb_x - pad / 2, low[0], g1 + length, low[1])
    cv.box('GatPoly.drawing', sb_x - pad / 2, y_sb - pad / 2, sb_x + pad / 2, y_sb + pad / 2)
    cv.box('GatPoly.drawing', g2, low[0], s_right_x + pad / 2, low[1])
    cv.box('GatPoly.drawing', s_right_x - pad / 2, y_low - pad / 2, s_right_x + pad / 2, y_low + pad / 2)

    # Output inverter gate, with the X contact pad at o0
    cv.box('GatPoly.drawing', go, n_poly, go + length, p_poly)
    cv.box('GatPoly.drawing', go_x - pad / 2, y_x - pad / 2, go + length, y_x + pad / 2)

    [[r0, y_s], [sb_x, y_sb], [s_right_x, y_low], [go_x, y_x]].each do |x, y|
      cv.box('Cont.drawing', x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2)
    end

    # SB contact under the drain bar
    cv.box('Metal1.drawing', d - strip / 2, y_sb - contact / 2 - m1_endcap, sb_x + contact / 2, y_sb + contact / 2 + m1_endcap)

    # Left S pad: contact at r0, via as far right as the drain bar allows
    s_left_right = d - strip / 2 - m1_space
    s_left_left = r0 - contact / 2 - m1_endcap
    s_left_x = s_x.clamp(s_left_left + via_long / 2, s_left_right - via_long / 2)
    pad_height = cv.snap_up([via_strip, m1_area / (s_left_right - s_left_left)].max)
    cv.box('Metal1.drawing', s_left_left, y_s - via_strip / 2, s_left_right, y_s - via_strip / 2 + pad_height)

    # Right S pad, from the contact on the low line up to the via
    right_top = y_s + via_long / 2
    right_bottom = [y_low - contact / 2 - m1_endcap, right_top - cv.snap_up(m1_area / via_strip)].min
    cv.box('Metal1.drawing', s_right_x - via_strip / 2, right_bottom, s_right_x + via_strip / 2, right_top)

    # X pads: the via on the X bar and the output gate's contact
    cv.box('Metal1.drawing', c1 - via_strip / 2, y_x - via_long / 2, c1 + via_strip / 2, y_x + via_long / 2)
    go_bottom = [y_x - via_long / 2, y_x + via_long / 2 - cv.snap_up(m1_area / via_strip)].min
    cv.box('Metal1.drawing', go_x - via_strip / 2, go_bottom, go_x + via_strip / 2, y_x + via_long / 2)
    if go_bottom < pad_low - 1e-9
      raise LayoutError, 'output gate pad reaches the NMOS source strip'
    end

    # Metal2: S line and stripe, X line
    [[s_left_x, y_s], [s_right_x, y_s], [c1, y_x], [go_x, y_x]].each do |x, y|
      cv.box('Via1.drawing', x - via / 2, y - via / 2, x + via / 2, y + via / 2)
    end
    band = t.pair('metal2_band_y')
    stripe = [s_x - metal_width / 2, band[0], s_x + metal_width / 2, band[1]]
    x_line = [c1 - via / 2 - metal_end, y_x - metal_width / 2, go_x + via / 2 + metal_end, y_x + metal_width / 2]
    s_line = [[s_left_x - via / 2 - metal_end, stripe[0]].min, y_s - metal_width / 2,
              s_right_x + via / 2 + metal_end, y_s + metal_width / 2]
    if stripe[0] < metal_space / 2 - 1e-9 || stripe[2] + metal_space > x_line[0] + 1e-9
      raise LayoutError, "S stripe at x #{s_x} must lie between the cell edge and the X line at #{x_line[0].round(3)}"
    end
    cv.box('Metal2.drawing', *stripe)
    cv.box('Metal2.drawing', *s_line)
    cv.box('Metal2.drawing', *x_line)

    # Pins: the input bars above the Metal2 that crosses them
    cv.pin('Metal1', 'A0', [c0 - strip / 2, s_line[3], c0 + strip / 2, p_strip[c0][1]])
    cv.pin('Metal1', 'A1', [c2 - strip / 2, x_line[3], c2 + strip / 2, p_strip[c2][1]])
    cv.pin('Metal1', 'Y', [o1 - strip / 2, n_strip[o1][0], o1 + strip / 2, p_strip[o1][1]])
    cv.pin('Metal2', 'S', stripe)
  end
end
