# Entry point: klayout -zz -rd template=FILE -rd jobs=FILE -r layout/draw.rb
# The jobs file is a JSON list of {"params": {...}, "out": "cell.gds"}, where a job may name its own
# "template" in place of the run's. Each job prints one line,
# "drawn CELL" or "failed CELL: reason", and the run exits 1 if any job failed.

require_relative 'primitives'
require_relative 'inverter'
require_relative 'slice_clocked'
require_relative 'slice_split'
require_relative 'mux_tg'
require_relative 'mux_aoi'
require_relative 'array'
require_relative 'slice_ends'
require_relative 'driver'

Swd::FAMILIES = {
  'inverter' => Swd.method(:draw_inverter),
  'slice_clocked' => Swd.method(:draw_slice_clocked),
  'slice_split' => Swd.method(:draw_slice_split),
  'mux_tg' => Swd.method(:draw_mux_tg),
  'mux_aoi' => Swd.method(:draw_mux_aoi),
  'array' => Swd.method(:draw_array),
  'slice_tap' => Swd.method(:draw_slice_tap),
  'slice_end' => Swd.method(:draw_slice_end),
  'stack' => Swd.method(:draw_stack),
  'driver' => Swd.method(:draw_driver)
}

Swd.run do
  default = Swd::Template.new(Swd.arg('template'))
  kits = {}
  jobs = JSON.parse(File.read(Swd.arg('jobs')))
  failed = 0
  jobs.each do |job|
    params = job.fetch('params')
    cell = params.fetch('cell')
    begin
      template = job['template'] ? Swd::Template.new(job['template']) : default
      kit = kits[template['kit'].to_s] ||= Swd::Kit.new(ENV['PDK_ROOT'], template['kit'].to_s)
      family = params.fetch('family')
      draw = Swd::FAMILIES.fetch(family) { raise Swd::LayoutError, "no cell family #{family}" }
      canvas = Swd::Canvas.new(kit, template, cell)
      draw.call(canvas, params)
      canvas.write(job.fetch('out'))
      puts "drawn #{cell}"
    rescue Swd::LayoutError, KeyError, ArgumentError, TypeError => e
      puts "failed #{cell}: #{e.message}"
      failed += 1
    end
  end
  exit(failed.zero? ? 0 : 1)
end
