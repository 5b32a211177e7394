* kickback_codes: the kickback bench (tb/kickback.inc) at trim codes +31 and -31 in one run.
.control
setplot const
set kick_codes
compose kick_code_list values 31 (-31)
.endc
.include kickback.inc
