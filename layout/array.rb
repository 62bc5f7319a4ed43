# Row of abutted copies of one block, drawn flat. Each copy's EN becomes EN0, EN1, ... while A, Z
# and the rails keep their names and join by abutment.

module Swd
  def self.draw_array(cv, params)
    count = Integer(params.fetch('count'))
    member = params.fetch('member')
    raise LayoutError, "an array needs 2 or more members, got #{count}" if count < 2
    raise LayoutError, 'the member of an array must be a mapping of drawing parameters' unless member.is_a?(Hash)
    family = member.fetch('family')
    raise LayoutError, 'an array cannot hold an array' if family == 'array'

    x = 0.0
    count.times do |i|
      cv.shifted(x, { 'EN' => "EN#{i}" }) { FAMILIES.fetch(family).call(cv, member) }
      x += cv.width
    end
  end
end
