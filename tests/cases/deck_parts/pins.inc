Vdda vdda 0 1.8
