# Power switch decoupling

The MOS decoupling capacitors on VIN and VDDSW and the delay capacitor were first drawn with the drain on the gate node, which makes each a diode-connected transistor. The enabled bench drew 19 mA and VDDSW sat at 0.57 V. Each capacitor now has its gate on the rail and drain, source and bulk on VSS.
