* Write data lines and word lines of the column circuit, written for the post step
* rawbit.writesetup as headed columns on one time scale. The deck's .tran runs first.

.save v(vddm) v(vddl) v(wen) v(wlw0) v(wlw1) v(wlw2) v(wlw3) v(wlw4) v(wlw5) v(wlw6) v(wlw7)
+ v(wlw8) v(wlw9) v(wlw10) v(wlw11) v(wlw12) v(wlw13) v(wlw14) v(wlw15) v(wd0) v(wd1)
+ v(wd2) v(wd3) v(wd4) v(wd5) v(wd6) v(wd7) v(wd8) v(wd9) v(wd10) v(wd11) v(wd12) v(wd13)
+ v(wd14) v(wd15) v(xcol.dt) v(xcol.df) v(xload1.dt) v(xload1.df) v(xload2.dt)
+ v(xload2.df) v(xload3.dt) v(xload3.df) v(xload4.dt) v(xload4.df) v(xload5.dt)
+ v(xload5.df) v(xload6.dt) v(xload6.df) v(xload7.dt) v(xload7.df) v(xload8.dt)
+ v(xload8.df) v(xload9.dt) v(xload9.df) v(xload10.dt) v(xload10.df) v(xload11.dt)
+ v(xload11.df) v(xload12.dt) v(xload12.df) v(xload13.dt) v(xload13.df) v(xload14.dt)
+ v(xload14.df) v(xload15.dt) v(xload15.df)

.control
run
set wr_vecnames
set wr_singlescale
wrdata write_lines.txt v(vddm) v(vddl) v(wen) v(wlw0) v(wlw1) v(wlw2) v(wlw3) v(wlw4)
+ v(wlw5) v(wlw6) v(wlw7) v(wlw8) v(wlw9) v(wlw10) v(wlw11) v(wlw12) v(wlw13) v(wlw14)
+ v(wlw15) v(wd0) v(wd1) v(wd2) v(wd3) v(wd4) v(wd5) v(wd6) v(wd7) v(wd8) v(wd9) v(wd10)
+ v(wd11) v(wd12) v(wd13) v(wd14) v(wd15) v(xcol.dt) v(xcol.df) v(xload1.dt) v(xload1.df)
+ v(xload2.dt) v(xload2.df) v(xload3.dt) v(xload3.df) v(xload4.dt) v(xload4.df)
+ v(xload5.dt) v(xload5.df) v(xload6.dt) v(xload6.df) v(xload7.dt) v(xload7.df)
+ v(xload8.dt) v(xload8.df) v(xload9.dt) v(xload9.df) v(xload10.dt) v(xload10.df)
+ v(xload11.dt) v(xload11.df) v(xload12.dt) v(xload12.df) v(xload13.dt) v(xload13.df)
+ v(xload14.dt) v(xload14.df) v(xload15.dt) v(xload15.df)
* time and memory for the run-cost table, which a .control run does not print itself
rusage
* Quit here, because batch mode would run the analysis a second time for a deck's .meas
* lines.
quit
.endc
