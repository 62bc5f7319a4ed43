# Inverter family: swd_inv_1, _2, _4, _8 as 1, 2, 4 and 8 parallel fingers of the unit devices.
#
# Diffusion columns alternate source and drain, left to right, with one gate between each pair.
# The NMOS row sits on the ptap side and the PMOS row under the ntap. Drains meet on a Metal1 bar
# in the gap between the rows, and the gates meet on a poly bar that the input pin contacts in
# column 0, which the output bar never reaches.

module Swd
  def self.draw_inverter(cv, params)
    fingers = Integer(params.fetch('fingers'))
    raise LayoutError, "fingers must be 1 or more, got #{fingers}" if fingers < 1
    wn, wp, length = Swd.device_sizes(cv, params)

    t = cv.template
    contact = cv.rule('Cnt_a')
    activ_over_contact = cv.rule('Cnt_c')
    contact_to_gate = cv.rule('Cnt_f')
    endcap = cv.rule('Gat_c')
    m1_space = cv.rule('M1_b')
    m1_endcap = cv.rule('M1_c1')
    strip = cv.strip_width

    # Columns and cell width
    pitch = contact + 2 * contact_to_gate + length
    activ_width = 2 * activ_over_contact + contact + fingers * pitch
    width, ax0 = Swd.row_width(cv, activ_width)
    columns = (0..fingers).map { |j| ax0 + activ_over_contact + contact / 2 + j * pitch }
    gates = (0...fingers).map { |j| columns[j] + contact / 2 + contact_to_gate }

    yn0, yn1, yp0, yp1 = Swd.device_rows(cv, wn, wp)

    cv.row_frame(width)
    cv.box('Activ.drawing', ax0, yn0, ax0 + activ_width, yn1)
    cv.box('Activ.drawing', ax0, yp0, ax0 + activ_width, yp1)

    # Contacts: drains keep their Metal1 clear of the rails, sources run into them
    half_rail = t.num('rails', 'width') / 2
    vss_top = t.num('rails', 'vss_y') + half_rail
    vdd_bottom = t.num('rails', 'vdd_y') - half_rail
    n_strips = []
    p_strips = []
    columns.each_with_index do |x, j|
      drain = j.odd?
      n_low = yn0 + activ_over_contact
      n_low = [n_low, vss_top + m1_space + m1_endcap].max if drain
      p_high = yp1 - activ_over_contact
      p_high = [p_high, vdd_bottom - m1_space - m1_endcap].min if drain
      nc = cv.contact_column(x, n_low, yn1 - activ_over_contact)
      pc = cv.contact_column(x, yp0 + activ_over_contact, p_high)
      n_strips << [nc[0] - m1_endcap, nc[1] + m1_endcap]
      p_strips << [pc[0] - m1_endcap, pc[1] + m1_endcap]
    end

    # Gap between the source strips, shared by the input pin and the output bar
    gap_low = n_strips.each_with_index.select { |_, j| j.even? }.map { |s, _| s[1] }.max + m1_space
    gap_high = p_strips.each_with_index.select { |_, j| j.even? }.map { |s, _| s[0] }.min - m1_space
    middle = cv.snap((gap_low + gap_high) / 2)
    pad = contact + 2 * cv.rule('Cnt_d')
    if gap_high - gap_low < pad
      raise LayoutError, "gap #{(gap_high - gap_low).round(3)} um between the rows is too small for the input"
    end

    # Sources to the rails, drains to the output bar
    bar_low = cv.snap(middle - strip / 2)
    bar_high = bar_low + strip
    columns.each_with_index do |x, j|
      if j.even?
        cv.box('Metal1.drawing', x - strip / 2, t.num('rails', 'vss_y'), x + strip / 2, n_strips[j][1])
        cv.box('Metal1.drawing', x - strip / 2, p_strips[j][0], x + strip / 2, t.num('rails', 'vdd_y'))
      else
        cv.box('Metal1.drawing', x - strip / 2, n_strips[j][0], x + strip / 2, [bar_high, n_strips[j][1]].max)
        cv.box('Metal1.drawing', x - strip / 2, [bar_low, p_strips[j][0]].min, x + strip / 2, p_strips[j][1])
      end
    end
    drains = columns.each_with_index.select { |_, j| j.odd? }.map(&:first)
    cv.box('Metal1.drawing', drains.first - strip / 2, bar_low, drains.last + strip / 2, bar_high) if drains.size > 1

    # Gates, joined by a poly bar in the gap that reaches the input contact in column 0
    gates.each do |g|
      cv.box('GatPoly.drawing', g, yn0 - endcap, g + length, yp1 + endcap)
    end
    x0 = columns[0]
    cv.box('GatPoly.drawing', x0 - pad / 2, middle - pad / 2, gates.last + length, middle + pad / 2)
    cv.box('Cont.drawing', x0 - contact / 2, middle - contact / 2, x0 + contact / 2, middle + contact / 2)
    if middle - contact / 2 - yn1 < cv.rule('Cnt_e') - 1e-9 || yp0 - (middle + contact / 2) < cv.rule('Cnt_e') - 1e-9
      raise LayoutError, 'input contact too close to the diffusion (Cnt.e)'
    end

    input = [x0 - strip / 2, gap_low, x0 + strip / 2, gap_high]
    cv.box('Metal1.drawing', *input)
    cv.pin('Metal1', 'A', input)
    out = drains.first
    cv.pin('Metal1', 'Y', [out - strip / 2, n_strips[1][0], out + strip / 2, p_strips[1][1]])
  end
end
