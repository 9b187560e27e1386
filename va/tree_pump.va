`include "disciplines.vams"

module tree_pump(VPH, VO, VDRV, VSS);
    inout VPH, VO, VDRV, VSS;
    electrical VPH, VO, VDRV, VSS;

    // the clock is a parameter: openvaf compiles @(cross) but runs its body at every evaluation
    (*type="instance", desc="clock frequency", units="Hz"*) parameter real fclk = 5e6 from (0:inf);

    // every corner's card in va/tree_pump.spice sets these from the sizing record
    parameter integer stages = 3 from [1:inf);
    (*desc="flying capacitance of one stage", units="F"*) parameter real c = 0 from [0:inf);
    (*desc="fast-switching resistance at vph0 and vdrv0", units="Ohm"*) parameter real rfsl = 0 from [0:inf);
    (*desc="V_ph at which rfsl holds", units="V"*) parameter real vph0 = 0 from [0:inf);
    (*desc="VDRV at which rfsl holds", units="V"*) parameter real vdrv0 = 0 from [0:inf);
    (*desc="relative slope of 1/rfsl with V_ph", units="1/V"*) parameter real gph = 0;
    (*desc="relative slope of 1/rfsl with VDRV", units="1/V"*) parameter real gdrv = 0;
    (*desc="flying-node charge from VPH per cycle and volt of V_ph", units="F"*) parameter real cph = 0;
    (*desc="flying-node charge from VPH per cycle and volt of V_o", units="F"*) parameter real co = 0;
    (*desc="switch leakage from VPH", units="A"*) parameter real ileak = 0 from [0:inf);
    (*desc="charge from VDRV per cycle and volt of VDRV", units="F"*) parameter real cdrv = 0 from [0:inf);

    real vph, vo, vdrv, rssl, conductance, rout, iout, iin, idrv;

    analog begin
        if (c <= 0 || rfsl <= 0 || vph0 <= 0 || vdrv0 <= 0 || cdrv <= 0)
            $fatal(1, "tree_pump: c, rfsl, vph0, vdrv0 and cdrv must come from a corner's card of va/tree_pump.spice");

        vph = V(VPH, VSS);
        vo = V(VO, VSS);
        vdrv = V(VDRV, VSS);

        // eq. 5.2 with R_FSL beside R_SSL; the switches' conductance follows their overdrive
        rssl = stages / (c * fclk);
        conductance = max(1 + gph * (vph - vph0) + gdrv * (vdrv - vdrv0), 0.05);
        rout = sqrt(rssl * rssl + (rfsl / conductance) * (rfsl / conductance));
        iout = ((stages + 1) * vph - vo) / rout;

        iin = (stages + 1) * iout + fclk * (cph * vph + co * vo) + ileak;
        idrv = fclk * cdrv * vdrv;

        I(VPH, VSS) <+ iin;
        I(VO, VSS) <+ -iout;
        I(VDRV, VSS) <+ idrv;
    end
endmodule
