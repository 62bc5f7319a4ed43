# Row of abutted blocks, drawn flat. 'count' copies of one 'member', or the 'members' in order. Each
# slice's EN becomes EN0, EN1, ... from the left, while A, Z and the rails keep their names and join
# by abutment.

module Swd
  SLICE_FAMILIES = %w[slice_clocked slice_split].freeze

  def self.draw_array(cv, params)
    members = if params.key?('members')
                raise LayoutError, 'an array takes count and member, or members, not both' if
                  params.key?('count') || params.key?('member')
                params.fetch('members')
              else
                count = Integer(params.fetch('count'))
                raise LayoutError, "an array needs 2 or more members, got #{count}" if count < 2
                [params.fetch('member')] * count
              end
    raise LayoutError, 'members must be a list of 2 or more' unless members.is_a?(Array) && members.size >= 2

    x = 0.0
    enables = 0
    members.each do |member|
      raise LayoutError, 'the member of an array must be a mapping of drawing parameters' unless member.is_a?(Hash)
      family = member.fetch('family')
      raise LayoutError, 'an array cannot hold an array' if family == 'array'

      rename = {}
      if SLICE_FAMILIES.include?(family)
        rename['EN'] = "EN#{enables}"
        enables += 1
      end
      cv.shifted(x, rename) { FAMILIES.fetch(family).call(cv, member) }
      x += cv.width
    end
  end
end

# Stack builder: a row of slices between a tap and an end cap at each end, each cell at its own
# template pitch. The left end cap is drawn in place as the mirror image of the right one.
module Swd
  def self.draw_stack(cv, params)
    slices = params.fetch('slices')
    raise LayoutError, 'a stack needs a list of one or more slices' unless slices.is_a?(Array) && !slices.empty?
    slices.each do |member|
      unless member.is_a?(Hash) && SLICE_FAMILIES.include?(member['family'])
        raise LayoutError, "a stack holds slices only, not #{member.inspect}"
      end
    end

    tap = { 'family' => 'slice_tap' }
    members = [{ 'family' => 'slice_end', 'side' => 'left' }, tap] + slices + [tap, { 'family' => 'slice_end' }]
    draw_array(cv, 'members' => members)
  end
end
