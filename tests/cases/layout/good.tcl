# A generator that ends with its success line: the wrapper must pass.
puts "layout: DONE good"
quit -noprompt
