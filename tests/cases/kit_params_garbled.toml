# Round kit parameters cut off inside a table
kit = "sky130"
vsb = [0.0, 0.2, 0.4, 0.6, 0.8, 1.0]
vds = 0.05

[tt.nfet_01v8_lvt]
w = 2.0
l = 0.15
vth = [0.4, 0.45, 0.5, 0.55, 0.6, 0.65]
mu_cox = [200.0, 200.0, 200.0, 200.0, 200.0, 200.0]
cox = 8.0
cov = 0.25
mu_cox = [200.0, 200.0
