# A generator that ends without its success line: the wrapper must fail.
puts "drawing"
quit -noprompt
