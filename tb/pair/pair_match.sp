* pair_match on the cell pair: the bench body is tb/pair_match.inc
XDUT da db ga gb s 0 pair
.include ../pair_match.inc
