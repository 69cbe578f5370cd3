# [library] cells of the check's test cases: the nine row cells of the library today.
[library]
cells = ["rhc_tap_1", "rhc_tiehi_1", "rhc_tielo_1", "rhc_fill_1", "rhc_fill_2",
         "rhc_inv_1", "rhc_inv_4", "rhc_buf_1", "rhc_buf_4"]
