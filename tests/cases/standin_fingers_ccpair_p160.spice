* Stand-in for the extracted ccpair_p160, written by a one-off script for tests/test_matched.py: one device line a finger, drain and source swapped on every other finger, nets split into pieces
.subckt ccpair_p160 da db ga gb s body
X0 da__f0 ga__f0 s__f0 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X1 s__f1 ga__f1 da__f1 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X2 da__f2 ga__f2 s__f2 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X3 s__f3 ga__f3 da__f3 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X4 da__f4 ga__f4 s__f4 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X5 s__f5 ga__f5 da__f5 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X6 da__f6 ga__f6 s__f6 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X7 s__f7 ga__f7 da__f7 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X8 da__f8 ga__f8 s__f8 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X9 s__f9 ga__f9 da__f9 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X10 da__f10 ga__f10 s__f10 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X11 s__f11 ga__f11 da__f11 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X12 da__f12 ga__f12 s__f12 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X13 s__f13 ga__f13 da__f13 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X14 da__f14 ga__f14 s__f14 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X15 s__f15 ga__f15 da__f15 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X16 da__f16 ga__f16 s__f16 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X17 s__f17 ga__f17 da__f17 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X18 da__f18 ga__f18 s__f18 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X19 s__f19 ga__f19 da__f19 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X20 da__f20 ga__f20 s__f20 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X21 s__f21 ga__f21 da__f21 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X22 da__f22 ga__f22 s__f22 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X23 s__f23 ga__f23 da__f23 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X24 da__f24 ga__f24 s__f24 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X25 s__f25 ga__f25 da__f25 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X26 da__f26 ga__f26 s__f26 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X27 s__f27 ga__f27 da__f27 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X28 da__f28 ga__f28 s__f28 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X29 s__f29 ga__f29 da__f29 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X30 da__f30 ga__f30 s__f30 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X31 s__f31 ga__f31 da__f31 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X32 db__f32 gb__f32 s__f32 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X33 s__f33 gb__f33 db__f33 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X34 db__f34 gb__f34 s__f34 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X35 s__f35 gb__f35 db__f35 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X36 db__f36 gb__f36 s__f36 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X37 s__f37 gb__f37 db__f37 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X38 db__f38 gb__f38 s__f38 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X39 s__f39 gb__f39 db__f39 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X40 db__f40 gb__f40 s__f40 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X41 s__f41 gb__f41 db__f41 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X42 db__f42 gb__f42 s__f42 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X43 s__f43 gb__f43 db__f43 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X44 db__f44 gb__f44 s__f44 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X45 s__f45 gb__f45 db__f45 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X46 db__f46 gb__f46 s__f46 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X47 s__f47 gb__f47 db__f47 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X48 db__f48 gb__f48 s__f48 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X49 s__f49 gb__f49 db__f49 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X50 db__f50 gb__f50 s__f50 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X51 s__f51 gb__f51 db__f51 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X52 db__f52 gb__f52 s__f52 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X53 s__f53 gb__f53 db__f53 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X54 db__f54 gb__f54 s__f54 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X55 s__f55 gb__f55 db__f55 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X56 db__f56 gb__f56 s__f56 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X57 s__f57 gb__f57 db__f57 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X58 db__f58 gb__f58 s__f58 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X59 s__f59 gb__f59 db__f59 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X60 db__f60 gb__f60 s__f60 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X61 s__f61 gb__f61 db__f61 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X62 db__f62 gb__f62 s__f62 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
X63 s__f63 gb__f63 db__f63 body sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=5 l=0.5
Rw0 da da__f0 0.5
Rw1 ga ga__f0 2
Rw2 s s__f0 0.5
Rw3 da da__f1 0.5
Rw4 ga ga__f1 2
Rw5 s s__f1 0.5
Rw6 da da__f2 0.5
Rw7 ga ga__f2 2
Rw8 s s__f2 0.5
Rw9 da da__f3 0.5
Rw10 ga ga__f3 2
Rw11 s s__f3 0.5
Rw12 da da__f4 0.5
Rw13 ga ga__f4 2
Rw14 s s__f4 0.5
Rw15 da da__f5 0.5
Rw16 ga ga__f5 2
Rw17 s s__f5 0.5
Rw18 da da__f6 0.5
Rw19 ga ga__f6 2
Rw20 s s__f6 0.5
Rw21 da da__f7 0.5
Rw22 ga ga__f7 2
Rw23 s s__f7 0.5
Rw24 da da__f8 0.5
Rw25 ga ga__f8 2
Rw26 s s__f8 0.5
Rw27 da da__f9 0.5
Rw28 ga ga__f9 2
Rw29 s s__f9 0.5
Rw30 da da__f10 0.5
Rw31 ga ga__f10 2
Rw32 s s__f10 0.5
Rw33 da da__f11 0.5
Rw34 ga ga__f11 2
Rw35 s s__f11 0.5
Rw36 da da__f12 0.5
Rw37 ga ga__f12 2
Rw38 s s__f12 0.5
Rw39 da da__f13 0.5
Rw40 ga ga__f13 2
Rw41 s s__f13 0.5
Rw42 da da__f14 0.5
Rw43 ga ga__f14 2
Rw44 s s__f14 0.5
Rw45 da da__f15 0.5
Rw46 ga ga__f15 2
Rw47 s s__f15 0.5
Rw48 da da__f16 0.5
Rw49 ga ga__f16 2
Rw50 s s__f16 0.5
Rw51 da da__f17 0.5
Rw52 ga ga__f17 2
Rw53 s s__f17 0.5
Rw54 da da__f18 0.5
Rw55 ga ga__f18 2
Rw56 s s__f18 0.5
Rw57 da da__f19 0.5
Rw58 ga ga__f19 2
Rw59 s s__f19 0.5
Rw60 da da__f20 0.5
Rw61 ga ga__f20 2
Rw62 s s__f20 0.5
Rw63 da da__f21 0.5
Rw64 ga ga__f21 2
Rw65 s s__f21 0.5
Rw66 da da__f22 0.5
Rw67 ga ga__f22 2
Rw68 s s__f22 0.5
Rw69 da da__f23 0.5
Rw70 ga ga__f23 2
Rw71 s s__f23 0.5
Rw72 da da__f24 0.5
Rw73 ga ga__f24 2
Rw74 s s__f24 0.5
Rw75 da da__f25 0.5
Rw76 ga ga__f25 2
Rw77 s s__f25 0.5
Rw78 da da__f26 0.5
Rw79 ga ga__f26 2
Rw80 s s__f26 0.5
Rw81 da da__f27 0.5
Rw82 ga ga__f27 2
Rw83 s s__f27 0.5
Rw84 da da__f28 0.5
Rw85 ga ga__f28 2
Rw86 s s__f28 0.5
Rw87 da da__f29 0.5
Rw88 ga ga__f29 2
Rw89 s s__f29 0.5
Rw90 da da__f30 0.5
Rw91 ga ga__f30 2
Rw92 s s__f30 0.5
Rw93 da da__f31 0.5
Rw94 ga ga__f31 2
Rw95 s s__f31 0.5
Rw96 db db__f32 0.5
Rw97 gb gb__f32 2
Rw98 s s__f32 0.5
Rw99 db db__f33 0.5
Rw100 gb gb__f33 2
Rw101 s s__f33 0.5
Rw102 db db__f34 0.5
Rw103 gb gb__f34 2
Rw104 s s__f34 0.5
Rw105 db db__f35 0.5
Rw106 gb gb__f35 2
Rw107 s s__f35 0.5
Rw108 db db__f36 0.5
Rw109 gb gb__f36 2
Rw110 s s__f36 0.5
Rw111 db db__f37 0.5
Rw112 gb gb__f37 2
Rw113 s s__f37 0.5
Rw114 db db__f38 0.5
Rw115 gb gb__f38 2
Rw116 s s__f38 0.5
Rw117 db db__f39 0.5
Rw118 gb gb__f39 2
Rw119 s s__f39 0.5
Rw120 db db__f40 0.5
Rw121 gb gb__f40 2
Rw122 s s__f40 0.5
Rw123 db db__f41 0.5
Rw124 gb gb__f41 2
Rw125 s s__f41 0.5
Rw126 db db__f42 0.5
Rw127 gb gb__f42 2
Rw128 s s__f42 0.5
Rw129 db db__f43 0.5
Rw130 gb gb__f43 2
Rw131 s s__f43 0.5
Rw132 db db__f44 0.5
Rw133 gb gb__f44 2
Rw134 s s__f44 0.5
Rw135 db db__f45 0.5
Rw136 gb gb__f45 2
Rw137 s s__f45 0.5
Rw138 db db__f46 0.5
Rw139 gb gb__f46 2
Rw140 s s__f46 0.5
Rw141 db db__f47 0.5
Rw142 gb gb__f47 2
Rw143 s s__f47 0.5
Rw144 db db__f48 0.5
Rw145 gb gb__f48 2
Rw146 s s__f48 0.5
Rw147 db db__f49 0.5
Rw148 gb gb__f49 2
Rw149 s s__f49 0.5
Rw150 db db__f50 0.5
Rw151 gb gb__f50 2
Rw152 s s__f50 0.5
Rw153 db db__f51 0.5
Rw154 gb gb__f51 2
Rw155 s s__f51 0.5
Rw156 db db__f52 0.5
Rw157 gb gb__f52 2
Rw158 s s__f52 0.5
Rw159 db db__f53 0.5
Rw160 gb gb__f53 2
Rw161 s s__f53 0.5
Rw162 db db__f54 0.5
Rw163 gb gb__f54 2
Rw164 s s__f54 0.5
Rw165 db db__f55 0.5
Rw166 gb gb__f55 2
Rw167 s s__f55 0.5
Rw168 db db__f56 0.5
Rw169 gb gb__f56 2
Rw170 s s__f56 0.5
Rw171 db db__f57 0.5
Rw172 gb gb__f57 2
Rw173 s s__f57 0.5
Rw174 db db__f58 0.5
Rw175 gb gb__f58 2
Rw176 s s__f58 0.5
Rw177 db db__f59 0.5
Rw178 gb gb__f59 2
Rw179 s s__f59 0.5
Rw180 db db__f60 0.5
Rw181 gb gb__f60 2
Rw182 s s__f60 0.5
Rw183 db db__f61 0.5
Rw184 gb gb__f61 2
Rw185 s s__f61 0.5
Rw186 db db__f62 0.5
Rw187 gb gb__f62 2
Rw188 s s__f62 0.5
Rw189 db db__f63 0.5
Rw190 gb gb__f63 2
Rw191 s s__f63 0.5
C0 ga__f0 body 1e-15
C1 ga__f1 body 1e-15
C2 ga__f2 body 1e-15
C3 ga__f3 body 1e-15
C4 ga__f4 body 1e-15
C5 ga__f5 body 1e-15
C6 ga__f6 body 1e-15
C7 ga__f7 body 1e-15
C8 ga__f8 body 1e-15
C9 ga__f9 body 1e-15
C10 ga__f10 body 1e-15
C11 ga__f11 body 1e-15
C12 ga__f12 body 1e-15
C13 ga__f13 body 1e-15
C14 ga__f14 body 1e-15
C15 ga__f15 body 1e-15
C16 ga__f16 body 1e-15
C17 ga__f17 body 1e-15
C18 ga__f18 body 1e-15
C19 ga__f19 body 1e-15
C20 ga__f20 body 1e-15
C21 ga__f21 body 1e-15
C22 ga__f22 body 1e-15
C23 ga__f23 body 1e-15
C24 ga__f24 body 1e-15
C25 ga__f25 body 1e-15
C26 ga__f26 body 1e-15
C27 ga__f27 body 1e-15
C28 ga__f28 body 1e-15
C29 ga__f29 body 1e-15
C30 ga__f30 body 1e-15
C31 ga__f31 body 1e-15
C32 gb__f32 body 1e-15
C33 gb__f33 body 1e-15
C34 gb__f34 body 1e-15
C35 gb__f35 body 1e-15
C36 gb__f36 body 1e-15
C37 gb__f37 body 1e-15
C38 gb__f38 body 1e-15
C39 gb__f39 body 1e-15
C40 gb__f40 body 1e-15
C41 gb__f41 body 1e-15
C42 gb__f42 body 1e-15
C43 gb__f43 body 1e-15
C44 gb__f44 body 1e-15
C45 gb__f45 body 1e-15
C46 gb__f46 body 1e-15
C47 gb__f47 body 1e-15
C48 gb__f48 body 1e-15
C49 gb__f49 body 1e-15
C50 gb__f50 body 1e-15
C51 gb__f51 body 1e-15
C52 gb__f52 body 1e-15
C53 gb__f53 body 1e-15
C54 gb__f54 body 1e-15
C55 gb__f55 body 1e-15
C56 gb__f56 body 1e-15
C57 gb__f57 body 1e-15
C58 gb__f58 body 1e-15
C59 gb__f59 body 1e-15
C60 gb__f60 body 1e-15
C61 gb__f61 body 1e-15
C62 gb__f62 body 1e-15
C63 gb__f63 body 1e-15
.ends
