* Testbench of the played-back delay model (decks/delay_model.sp): a differential step through the
* model element; its delay read at the 50 % differential crossing.
.include {{model}}
VIP ip 0 PWL(0 1.05 100p 1.05 110p 1.2)
VIN in 0 PWL(0 1.2 100p 1.2 110p 1.05)
XMODEL ip in op on delay_model td={{td}}
EDI di 0 ip in 1
EDO do 0 op on 1
.tran 0.05p 2n
.meas tran td_meas trig v(di) val=0 rise=1 targ v(do) val=0 rise=1
.end
