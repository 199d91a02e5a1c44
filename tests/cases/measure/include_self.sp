* A file that includes itself
.include include_self.sp
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u
.end
