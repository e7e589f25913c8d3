frost-balun model bench: the blocks at the LNA's operating point
* Run by 'python3 -m frost_balun.modelbench' after bench/model_lna.sp, in the same
* folder: bias.sp holds the node voltages of the LNA's operating point, and fingers.sp
* one finger of each kind of each RF transistor of the extracted core, one leg of each
* resistor and each MIM, with their ports held at those voltages. The 0 V source in
* series with each finger's drain carries its noise current, and the current-controlled
* sources, in series, turn the currents into volts at noise_sum.
.include header.spice
.include cells.spice
.include fixture.sp
.include bias.sp
.include fingers.sp

* input of the noise run, joined to nothing that carries signal
vin in 0 dc 0 ac 1
rin in 0 1 noisy=0

.control
set num_threads=1
op
show m : id gm gds gmbs cgs cgd cgb cgso cgdo cgbo capbd capbs > blocks_show.txt
show r : resistance >> blocks_show.txt
show c : capacitance >> blocks_show.txt
noise v(noise_sum) vin lin 1 5e9 5e9 1
print all > blocks_noise.txt
.endc
.end
