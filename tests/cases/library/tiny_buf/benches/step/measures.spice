tran {t_step} {t_stop}
show c : capacitance > fingerprint.txt
meas tran y_low find v(y) at={t_half}
meas tran y_high find v(y) at={t_stop}
meas tran y_delay trig v(a) val={v_half} rise=1 targ v(y) val={v_half} rise=1
print y_low y_high y_delay > meas.txt
