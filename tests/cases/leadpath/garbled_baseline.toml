# an earlier figure that is not a number
[lead.ind_in]
A = "about one ohm"
