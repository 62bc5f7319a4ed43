# Tap slice and end cap of a slice stack. doc/slices.md says where each is placed.

module Swd
  # Template width of a tap or end cell, checked against the least width its job needs
  def self.end_width(cv, key, need)
    t = cv.template
    site = t.num('site', 'width')
    width = t.num(key, 'width')
    least = (need / site - 1e-9).ceil * site
    if width < least - 1e-9
      raise LayoutError, "#{key} width #{width} is under the #{least.round(3)} um (#{(least / site).round} sites) " \
                         "it needs for #{need.round(3)} um"
    end
    width
  end

  # Row ties and wells with the A track and Z strap carried through, so a tap may sit anywhere in a
  # run of slices. With through false it has ties only, for the front end of a driver.
  def self.draw_slice_tap(cv, params)
    t = cv.template
    data_width = t.num('data_track', 'width')

    # A tie contact in each row, and an A track that meets M2.d when the tap stands alone
    need = [cv.rule('Cnt_a') + 2 * cv.rule('Cnt_c'), cv.rule('Mn_d') / data_width].max
    width = Swd.end_width(cv, 'slice_tap', need)

    cv.row_frame(width)
    return unless params.fetch('through', true)

    data_y = t.num('data_track', 'y')
    a_rect = [0, data_y - data_width / 2, width, data_y + data_width / 2]
    z_y = t.num('z_strap', 'y')
    z_width = t.num('z_strap', 'width')
    z_rect = [0, z_y - z_width / 2, width, z_y + z_width / 2]
    cv.box('Metal2.drawing', *a_rect)
    cv.box('Metal3.drawing', *z_rect)
    cv.pin('Metal2', 'A', a_rect)
    cv.pin('Metal3', 'Z', z_rect)
  end

  # Closes the row at the right-hand end of a stack (side right, the cell swd_sliceend), or at the
  # left-hand end as its mirror image (side left, which arrays draw in place). The inner edge has the
  # row's NWell overhang, and NWell runs on to the outer edge, where it merges with the VDD well of
  # anything abutted there. There is no Activ or pSD, because the neighbour's ties end at the inner
  # edge and its pSD overhang stops inside the cap.
  def self.draw_slice_end(cv, params)
    side = params.fetch('side', 'right')
    raise LayoutError, "side must be left or right, got #{side}" unless %w[left right].include?(side)

    t = cv.template
    nwell_side = t.num('nwell', 'side_overhang')

    # NWell past the neighbour's ntap (NW.e) and wide enough when the cap stands alone (NW.a), and a
    # full space from the outer edge to the neighbour's pSD overhang (pSD.b) and to the ends of A
    # and Z (M3.e at the wide strap, M2.b at the track)
    need = [cv.rule('NW_e'), cv.rule('NW_a') - nwell_side, t.num('psd', 'side_overhang') + cv.rule('pSD_b'),
            cv.rule('Mn_e'), cv.rule('Mn_b')].max
    width = Swd.end_width(cv, 'slice_end', need)

    # Boundary and rails
    half_rail = t.num('rails', 'width') / 2
    cv.boundary(width)
    rails = { 'VSS' => t.num('rails', 'vss_y'), 'VDD' => t.num('rails', 'vdd_y') }
    rails.each do |net, y|
      rect = [0, y - half_rail, width, y + half_rail]
      cv.box('Metal1.drawing', *rect)
      cv.pin('Metal1', net, rect)
    end

    nwell = t.pair('nwell', 'y')
    if side == 'right'
      cv.box('NWell.drawing', -nwell_side, nwell[0], width, nwell[1])
    else
      cv.box('NWell.drawing', 0, nwell[0], width + nwell_side, nwell[1])
    end
  end
end
