# cell data cut short inside a table header
[port.tpad_2db]
TA_ff = 1.2

[lead.ind_in
lead_a_ph = 
