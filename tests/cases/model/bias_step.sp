* the model bench's bias.sp at tt in gain step 1 (units 0 to 4 steered), capacitance extraction
.param vg1=0.696736
.param vd1=0.403482
.param vd2=0.403482
.param vvb1=0.696736
.param vvb2=0.696736
.param vvb3=1.19951
.param vvb3buf=1.19951
.param voutn=1.60508
.param voutp=1.60508
.param vtapn=1.79304
.param vtapp=1.79304
.param vfb=0.696736
.param vreplica=0.696736
.param vtail=0.340736
.param vg3=1.19951
.param vg4=1.19951
.param vg3o0=6.11967E-09
.param vg4o0=6.11967E-09
.param vso0=6.11967E-09
.param vg3t0=1.19951
.param vg4t0=1.19951
.param vst0=1.19951
.param vg3o1=6.11967E-09
.param vg4o1=6.11967E-09
.param vso1=6.11967E-09
.param vg3t1=1.19951
.param vg4t1=1.19951
.param vst1=1.19951
.param vg3o2=6.11967E-09
.param vg4o2=6.11967E-09
.param vso2=6.11967E-09
.param vg3t2=1.19951
.param vg4t2=1.19951
.param vst2=1.19951
.param vg3o3=6.11967E-09
.param vg4o3=6.11967E-09
.param vso3=6.11967E-09
.param vg3t3=1.19951
.param vg4t3=1.19951
.param vst3=1.19951
.param vg3o4=6.11967E-09
.param vg4o4=6.11967E-09
.param vso4=6.11967E-09
.param vg3t4=1.19951
.param vg4t4=1.19951
.param vst4=1.19951
.param vg3o5=1.19951
.param vg4o5=1.19951
.param vso5=1.19951
.param vg3t5=6.11967E-09
.param vg4t5=6.11967E-09
.param vst5=6.11967E-09
.param vg3o6=1.19951
.param vg4o6=1.19951
.param vso6=1.19951
.param vg3t6=6.11967E-09
.param vg4t6=6.11967E-09
.param vst6=6.11967E-09
.param vg3o7=1.19951
.param vg4o7=1.19951
.param vso7=1.19951
.param vg3t7=6.11967E-09
.param vg4t7=6.11967E-09
.param vst7=6.11967E-09
