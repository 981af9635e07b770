{header}

* A low for t_half, then high for t_half
VA a 0 pwl(0 0 {t_half} 0 {t_rise} {vdd})

.control
{mc}
{measures}
.endc
.end
