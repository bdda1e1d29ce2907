# A generator that stops on a Tcl error before its success line: the wrapper must fail.
puts "drawing"
no_such_command_in_magic
puts "layout: DONE tcl_error"
quit -noprompt
