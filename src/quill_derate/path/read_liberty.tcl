read_liberty $::env(MAPPING_LIBERTY)
puts "MAPPING END"
