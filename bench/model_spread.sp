frost-balun model spread: copies of each RF finger kind under mismatch
* Run by 'python3 -m frost_balun.spread' in build/model: header.spice is the mismatch
* header of a signoff sample run at tt, bias.sp the LNA's operating point from the model
* bench, fixture.sp the bench fixture with the mixer load, and copies.sp the copies
* of each finger kind, resistor leg and MIM of the
* extracted core with their ports held at that operating point.
.include header.spice
.include bias.sp
.include fixture.sp
.include copies.sp

.control
set num_threads=1
op
show m : id gm gds gmbs cgs cgd cgb cgso cgdo cgbo capbd capbs > spread_show.txt
show r : resistance >> spread_show.txt
show c : capacitance >> spread_show.txt
.endc
.end
