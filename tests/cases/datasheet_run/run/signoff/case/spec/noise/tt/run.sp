let vn_nv = sqrt((1.63 * vn_gain_nv)^2 + vn_path_nv^2)
