* model cards of va/tree_pump.va by corner, written by rudder va from build/size/tree_pump.json and build/fit
* regenerate with make views; an instance: N1 VPH VO VDRV VSS tree_pump fclk=5e6

.lib tt
.model tree_pump tree_pump stages=3 c=3.09061e-11 rfsl=11056.6 vph0=0.4 vdrv0=1.2 gph=-2.09173 gdrv=3.64593 cph=7.37455e-13 co=2.62046e-13 ileak=3.97763e-08 cdrv=3.84881e-13
.endl tt

.lib tt_cold
.model tree_pump tree_pump stages=3 c=3.09061e-11 rfsl=11169.8 vph0=0.4 vdrv0=1.2 gph=-3.10259 gdrv=4.50787 cph=7.37455e-13 co=2.62046e-13 ileak=6.24258e-09 cdrv=3.76828e-13
.endl tt_cold

.lib tt_hot
.model tree_pump tree_pump stages=3 c=3.09061e-11 rfsl=11342.9 vph0=0.4 vdrv0=1.2 gph=-1.49635 gdrv=2.88653 cph=7.37455e-13 co=2.62046e-13 ileak=1.94744e-07 cdrv=3.95004e-13
.endl tt_hot

.lib ss_cold
.model tree_pump tree_pump stages=3 c=2.72461e-11 rfsl=18001.3 vph0=0.4 vdrv0=1.2 gph=-5.54253 gdrv=7.40852 cph=7.37455e-13 co=2.62046e-13 ileak=1.07531e-09 cdrv=3.71599e-13
.endl ss_cold

.lib ss_hot
.model tree_pump tree_pump stages=3 c=2.72461e-11 rfsl=15498.4 vph0=0.4 vdrv0=1.2 gph=-2.61038 gdrv=4.13791 cph=7.37455e-13 co=2.62046e-13 ileak=5.62578e-08 cdrv=3.8932e-13
.endl ss_hot

.lib ff_cold
.model tree_pump tree_pump stages=3 c=2.72461e-11 rfsl=8300.13 vph0=0.4 vdrv0=1.2 gph=-1.38756 gdrv=2.90088 cph=7.37455e-13 co=2.62046e-13 ileak=4.16358e-08 cdrv=3.81946e-13
.endl ff_cold

.lib ff_hot
.model tree_pump tree_pump stages=3 c=2.72461e-11 rfsl=8941.1 vph0=0.4 vdrv0=1.2 gph=-0.83286 gdrv=1.98267 cph=7.37455e-13 co=2.62046e-13 ileak=7.32344e-07 cdrv=4.03393e-13
.endl ff_hot
