# Round kit parameters with the NMOS overlap under another name
kit = "sky130"
vsb = [0.0, 0.2, 0.4, 0.6, 0.8, 1.0]
vds = 0.05
lambda_vds = [0.4, 0.7]

[tt.nfet_01v8_lvt]
w = 2.0
l = 0.15
vth = [0.4, 0.45, 0.5, 0.55, 0.6, 0.65]
mu_cox = [200.0, 200.0, 200.0, 200.0, 200.0, 200.0]
cox = 8.0
cov_per_um = 0.25
cj_area = 1.0
cj_perimeter = 0.1
cj_edge = 0.05
lambda = 0.2
lambda_l = 0.5
lambda_vgs = 0.6
lambda_id = [10.0, 10.6]

[tt.pfet_01v8_lvt]
w = 2.0
l = 0.35
vth = [0.4, 0.45, 0.5, 0.55, 0.6, 0.65]
mu_cox = [50.0, 50.0, 50.0, 50.0, 50.0, 50.0]
cox = 8.0
cov = 0.1
cj_area = 0.5
cj_perimeter = 0.1
cj_edge = 0.05

[tt.nfet_03v3_nvt]
w = 4.0
l = 0.5
vth = [-0.1, -0.06, -0.02, 0.02, 0.06, 0.1]
mu_cox = [300.0, 300.0, 300.0, 300.0, 300.0, 300.0]
cox = 4.0
cov = 0.3
cj_area = 0.7
cj_perimeter = 0.09
cj_edge = -0.06
lambda = 2.0
lambda_l = 0.5
lambda_vgs = -0.1
lambda_id = [8.0, 12.8]

[tt.mim]
area = 2.0
perimeter = 0.15
