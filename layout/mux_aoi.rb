# AOI22 mux swd_mux2aoi_1: Y = !(A0 SB + A1 S).
#
# The select inverter sits on the left, then one diffusion strip per row carries the eight AOI22
# gates G1..G8 = A0 SB SB A0 S A1 A1 S over columns c0..c8. Every AOI22 device is two fingers, so a
# series pair matches one unit device. The NMOS columns are VSS N1 Y N2 VSS N3 Y N4 VSS, with no
# contact on the inner nodes. The PMOS columns are P1 VDD P1 VDD P1 Y P1 Y P1: P1 joins along the
# bottom of the left half and along the top of the right half, and the Y columns of the right half
# join along its bottom.
#
# The gap between the rows holds two bands of gate contacts. In the lower band A0 (G1 and G4) and
# A1 (G6, bridged to G7) sit on Metal1 lines that are their pins. In the upper band SB (G2 bridged
# to G3) runs left to the inverter's drain bar, and S is contacted on G5, G8 and the inverter's
# gate, which a Metal2 bar joins to the S stripe. Y crosses the gap once, over G7, from the PMOS Y
# run down to the Y line along the top of the NMOS row.

module Swd
  def self.draw_mux_aoi(cv, params)
    fingers = Integer(params.fetch('fingers'))
    raise LayoutError, "fingers must be 2, got #{fingers}" unless fingers == 2
    wn, wp, length = Swd.device_sizes(cv, params)
    s_x = Swd.site_track(cv, params, 's_x')

    t = cv.template
    contact = cv.rule('Cnt_a')
    activ_over_contact = cv.rule('Cnt_c')
    poly_over_contact = cv.rule('Cnt_d')
    contact_to_activ = cv.rule('Cnt_e')
    contact_to_gate = cv.rule('Cnt_f')
    endcap = cv.rule('Gat_c')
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
    strip = cv.strip_width
    pad = contact + 2 * poly_over_contact
    pad_height = via + 2 * via_side
    pad_width = cv.snap_up([m1_area / pad_height, via + 2 * via_end].max)

    # Columns: inverter rail and drain, then c0..c8, centred in a whole number of sites
    pitch = contact + 2 * contact_to_gate + length
    activ_end = activ_over_contact + contact / 2
    column_to_gate = contact / 2 + contact_to_gate
    span = 2 * activ_end + pitch + activ_space + 2 * activ_end + 8 * pitch
    width, left = Swd.row_width(cv, span)
    rail_x = left + activ_end
    drain_x = rail_x + pitch
    select_gate = rail_x + column_to_gate
    first = drain_x + 2 * activ_end + activ_space
    columns = (0..8).map { |j| first + j * pitch }
    gate_left = (0...8).map { |j| columns[j] + column_to_gate }
    gate_x = gate_left.map { |x| cv.snap(x + length / 2) }

    yn0, yn1, yp0, yp1 = Swd.device_rows(cv, wn, wp)

    # Heights: Y line on the NMOS row, two contact bands, Metal1 runs on the PMOS row
    half_rail = t.num('rails', 'width') / 2
    vss_y = t.num('rails', 'vss_y')
    vdd_y = t.num('rails', 'vdd_y')
    vss_top = vss_y + half_rail
    vdd_bottom = vdd_y - half_rail
    n_range = [yn0 + activ_over_contact, yn1 - activ_over_contact]
    p_range = [yp0 + activ_over_contact, yp1 - activ_over_contact]
    n_top = n_range[1] + m1_endcap
    p_bottom = p_range[0] - m1_endcap
    p_top = p_range[1] + m1_endcap
    raise LayoutError, "wp #{wp} brings the P1 run within M1.b of VDD" if p_top + m1_space > vdd_bottom + 1e-9
    if p_range[1] - p_range[0] < contact + strip + m1_space - 1e-9
      raise LayoutError, "wp #{wp} leaves no room for a contact beside the P1 and Y runs"
    end

    # Pin lines are tall enough for a router's Via1 to land without a patch
    line_height = [strip, pad_height].max
    y_line_bottom = [n_top - line_height, n_range[0] + contact + m1_space].max
    y_line = [y_line_bottom, y_line_bottom + line_height]
    y_low = cv.snap_up([y_line[1] + m1_space, yn1 + contact_to_activ].max + contact / 2)
    low_line = [y_low - contact / 2, y_low - contact / 2 + line_height]
    y_high = [cv.snap(p_bottom - m1_space - pad_height / 2), cv.snap(yp0 - contact_to_activ - contact / 2)].min
    short = low_line[1] + m1_space - (y_high - pad_height / 2)
    if short > 1e-9
      raise LayoutError, "gap #{(yp0 - yn1).round(3)} um between the rows is too small for two contact bands; " \
                         "wn + wp must shrink by #{short.round(3)}"
    end
    band = t.pair('metal2_band_y')
    raise LayoutError, "the S bar at y #{y_high} leaves the Metal2 band" if
      y_high - m2_width / 2 < band[0] - 1e-9 || y_high + m2_width / 2 > band[1] + 1e-9

    # Lines in the gap, checked against the Y bar over G7 that crosses both bands
    y_bar = [gate_x[6] - strip / 2, gate_x[6] + strip / 2]
    a0_line = [gate_x[0] - contact / 2 - m1_endcap, gate_x[3] + contact / 2 + m1_endcap]
    a1_line = [a0_line[1] + m1_space, gate_x[5] + contact / 2 + m1_endcap]
    if a1_line[1] + m1_space > y_bar[0] + 1e-9 || gate_x[7] - pad_width / 2 - m1_space < y_bar[1] - 1e-9
      raise LayoutError, "gate pitch #{pitch.round(3)} leaves no room for the Y bar beside the A1 and S contacts"
    end
    gs_pad = [cv.snap_up(m1_space / 2), drain_x - strip / 2 - m1_space]
    gs_height = cv.snap_up([pad_height, m1_area / (gs_pad[1] - gs_pad[0])].max)
    gs_x = cv.snap((gs_pad[0] + gs_pad[1]) / 2)
    if gs_pad[1] - gs_pad[0] < via + 2 * via_end - 1e-9 ||
       y_high + pad_height / 2 - gs_height < n_top + m1_space - 1e-9
      raise LayoutError, 'no room for the select input contact beside the inverter drain'
    end

    cv.row_frame(width)
    [[yn0, yn1], [yp0, yp1]].each do |y0, y1|
      cv.box('Activ.drawing', rail_x - activ_end, y0, drain_x + activ_end, y1)
      cv.box('Activ.drawing', columns.first - activ_end, y0, columns.last + activ_end, y1)
    end

    vertical = ->(x, y0, y1, half = strip / 2) { cv.box('Metal1.drawing', x - half, y0, x + half, y1) }

    # Select inverter: rails from the sources, drain bar across the gap
    n = cv.contact_column(rail_x, *n_range)
    p = cv.contact_column(rail_x, *p_range)
    vertical.call(rail_x, vss_y, n[1] + m1_endcap)
    vertical.call(rail_x, p[0] - m1_endcap, vdd_y)
    n = cv.contact_column(drain_x, [n_range[0], vss_top + m1_space + m1_endcap].max, n_range[1])
    p = cv.contact_column(drain_x, p_range[0], [p_range[1], vdd_bottom - m1_space - m1_endcap].min)
    vertical.call(drain_x, n[0] - m1_endcap, p[1] + m1_endcap)

    # NMOS columns. VSS at c4 stops under the Y line, so its contacts take their end cap sideways.
    [0, 8].each do |j|
      n = cv.contact_column(columns[j], *n_range)
      vertical.call(columns[j], vss_y, n[1] + m1_endcap)
    end
    n = cv.contact_column(columns[4], n_range[0], y_line[0] - m1_space)
    vertical.call(columns[4], vss_y, n[1], contact / 2 + m1_endcap)
    [2, 6].each do |j|
      n = cv.contact_column(columns[j], [n_range[0], vss_top + m1_space + m1_endcap].max, n_range[1])
      vertical.call(columns[j], n[0] - m1_endcap, [n[1] + m1_endcap, y_line[1]].max)
    end

    # PMOS runs: P1 along the bottom of c0..c4 and the top of c4..c8, Y along the bottom of c5..c7
    bottom_run = [p_bottom, p_bottom + strip]
    top_run = [p_top - strip, p_top]
    cv.box('Metal1.drawing', columns[0] - strip / 2, bottom_run[0], columns[4] + strip / 2, bottom_run[1])
    cv.box('Metal1.drawing', columns[5] - strip / 2, bottom_run[0], columns[7] + strip / 2, bottom_run[1])
    cv.box('Metal1.drawing', columns[4] - strip / 2, top_run[0], columns[8] + strip / 2, top_run[1])

    # PMOS columns
    [0, 2, 4, 8].each do |j|
      p = cv.contact_column(columns[j], *p_range)
      vertical.call(columns[j], p[0] - m1_endcap, p[1] + m1_endcap)
    end
    [1, 3].each do |j|
      p = cv.contact_column(columns[j], bottom_run[1] + m1_space + m1_endcap, p_range[1])
      vertical.call(columns[j], p[0] - m1_endcap, vdd_y)
    end
    p = cv.contact_column(columns[6], bottom_run[1] + m1_space + m1_endcap, p_range[1])
    vertical.call(columns[6], p[0] - m1_endcap, top_run[1])
    [5, 7].each do |j|
      high = [top_run[0] - m1_space - m1_endcap, vdd_bottom - m1_space - m1_endcap].min
      p = cv.contact_column(columns[j], p_range[0], high)
      vertical.call(columns[j], bottom_run[0], p[1] + m1_endcap)
    end

    # Y line and the bar over G7
    cv.box('Metal1.drawing', columns[2] - strip / 2, y_line[0], y_bar[1], y_line[1])
    cv.box('Metal1.drawing', y_bar[0], y_line[0], y_bar[1], bottom_run[1])

    # Poly
    n_poly = yn0 - endcap
    p_poly = yp1 + endcap
    ([select_gate] + gate_left).each { |x| cv.box('GatPoly.drawing', x, n_poly, x + length, p_poly) }
    cv.box('GatPoly.drawing', gs_x - pad / 2, y_high - pad / 2, select_gate + length, y_high + pad / 2)
    [[0, y_low], [3, y_low], [4, y_high], [7, y_high]].each do |j, y|
      cv.box('GatPoly.drawing', gate_x[j] - pad / 2, y - pad / 2, gate_x[j] + pad / 2, y + pad / 2)
    end
    cv.box('GatPoly.drawing', gate_left[1], y_high - pad / 2, gate_left[2] + length, y_high + pad / 2)
    cv.box('GatPoly.drawing', gate_x[5] - pad / 2, y_low - pad / 2, gate_left[6] + length, y_low + pad / 2)

    # Gate contacts
    gate_contacts = [[gs_x, y_high], [columns[2], y_high], [gate_x[4], y_high], [gate_x[7], y_high],
                     [gate_x[0], y_low], [gate_x[3], y_low], [gate_x[5], y_low]]
    gate_contacts.each do |x, y|
      cv.box('Cont.drawing', x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2)
    end

    # A0 and A1 lines in the lower band
    a0 = [a0_line[0], low_line[0], a0_line[1], low_line[1]]
    a1 = [a1_line[0], low_line[0], a1_line[1], low_line[1]]
    cv.box('Metal1.drawing', *a0)
    cv.box('Metal1.drawing', *a1)

    # SB from the drain bar to the G2-G3 bridge
    cv.box('Metal1.drawing', drain_x - strip / 2, y_high - strip / 2, columns[2] + contact / 2 + m1_endcap,
           y_high + strip / 2)

    # S: via pads on G5, G8 and the select gate, joined on Metal2
    pad_top = y_high + pad_height / 2
    cv.box('Metal1.drawing', gs_pad[0], pad_top - gs_height, gs_pad[1], pad_top)
    [4, 7].each do |j|
      cv.box('Metal1.drawing', gate_x[j] - pad_width / 2, y_high - pad_height / 2, gate_x[j] + pad_width / 2, pad_top)
    end
    [gs_x, gate_x[4], gate_x[7]].each do |x|
      cv.box('Via1.drawing', x - via / 2, y_high - via / 2, x + via / 2, y_high + via / 2)
    end
    bar = [gs_x - via / 2 - m2_end, gate_x[7] + via / 2 + m2_end]
    stripe = [s_x - m2_width / 2, band[0], s_x + m2_width / 2, band[1]]
    if stripe[0] < bar[0] - 1e-9 || stripe[2] > bar[1] + 1e-9
      raise LayoutError, "s_x #{s_x} puts the S stripe off the S bar (x #{bar[0].round(3)} to #{bar[1].round(3)})"
    end
    raise LayoutError, 'the S bar comes within Mn.b / 2 of the cell edge' if
      bar[0] < m2_space / 2 - 1e-9 || bar[1] > width - m2_space / 2 + 1e-9
    cv.box('Metal2.drawing', bar[0], y_high - m2_width / 2, bar[1], y_high + m2_width / 2)
    cv.box('Metal2.drawing', *stripe)

    cv.pin('Metal1', 'A0', a0)
    cv.pin('Metal1', 'A1', a1)
    cv.pin('Metal1', 'Y', [columns[2] - strip / 2, y_line[0], y_bar[1], y_line[1]])
    cv.pin('Metal2', 'S', stripe)
  end
end
