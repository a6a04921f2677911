# Agwire: read files written by the project; any warning or error fails the run.
{{commands}}
puts "agwire-sta-done"
