* Demultiplexer, one to four
.subckt demux clk4 clk4b clk2 d q3 q2 q1 q0 vdd vss
.param fp=27n sdl=36n

* Connect the even streams to clk4 = qb and clk4b = q of the first divider,
* and the odd streams to clk4 = i and clk4b = ib. Each bit is then captured
* about 100 ps after its slicer clock edge, and the odd word holds the same
* bit indices as the even word. The error streams have no such margin. An
* error decision that settles more than 77 ps after its clock edge (fast
* corner, 2 ps steps) may be captured as the previous decision.

* buffer the 4 GHz clocks for sharp local edges
Nk1p clk4_inv clk4 vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; light load on the divider
Nk1n clk4_inv clk4 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; light load on the divider
Nk2p clk4_loc clk4_inv vdd vdd pmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} ; 20 clock gates of five flops
Nk2n clk4_loc clk4_inv vss vss nmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} ; 20 clock gates of five flops
Nkb1p clk4b_inv clk4b vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; light load on the divider
Nkb1n clk4b_inv clk4b vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; light load on the divider
Nkb2p clk4b_loc clk4b_inv vdd vdd pmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} ; 20 clock gates of five flops
Nkb2n clk4b_loc clk4b_inv vss vss nmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} ; 20 clock gates of five flops

* capture both 4 GHz edges
Namip1 ami_p d vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Namip2 a_mb clk4_loc ami_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Namin2 a_mb clk4b_loc ami_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Namin1 ami_n d vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Namvp a_m a_mb vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Namvn a_m a_mb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Namkp1 amk_p a_m vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Namkp2 a_mb clk4b_loc amk_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Namkn2 a_mb clk4_loc amk_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Namkn1 amk_n a_m vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nasip1 asi_p a_mb vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nasip2 a_s clk4b_loc asi_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nasin2 a_s clk4_loc asi_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nasin1 asi_n a_mb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nasvp a_sb a_s vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Nasvn a_sb a_s vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Naskp1 ask_p a_sb vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Naskp2 a_s clk4_loc ask_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Naskn2 a_s clk4b_loc ask_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Naskn1 ask_n a_sb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper

Nbmip1 bmi_p d vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nbmip2 b_mb clk4b_loc bmi_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nbmin2 b_mb clk4_loc bmi_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nbmin1 bmi_n d vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nbmvp b_m b_mb vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Nbmvn b_m b_mb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Nbmkp1 bmk_p b_m vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nbmkp2 b_mb clk4_loc bmk_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nbmkn2 b_mb clk4b_loc bmk_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nbmkn1 bmk_n b_m vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nbsip1 bsi_p b_mb vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nbsip2 b_s clk4_loc bsi_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nbsin2 b_s clk4b_loc bsi_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nbsin1 bsi_n b_mb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nbsvp b_sb b_s vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Nbsvn b_sb b_s vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Nbskp1 bsk_p b_sb vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nbskp2 b_s clk4b_loc bsk_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nbskn2 b_s clk4_loc bsk_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nbskn1 bsk_n b_sb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper

* align four bits on the rising edge of clk4
Ncmip1 cmi_p a_sb vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Ncmip2 c_mb clk4_loc cmi_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Ncmin2 c_mb clk4b_loc cmi_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Ncmin1 cmi_n a_sb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Ncmvp c_m c_mb vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Ncmvn c_m c_mb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Ncmkp1 cmk_p c_m vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Ncmkp2 c_mb clk4b_loc cmk_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Ncmkn2 c_mb clk4_loc cmk_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Ncmkn1 cmk_n c_m vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Ncsip1 csi_p c_mb vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Ncsip2 c_s clk4b_loc csi_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Ncsin2 c_s clk4_loc csi_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Ncsin1 csi_n c_mb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Ncsvp c_sb c_s vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Ncsvn c_sb c_s vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Ncskp1 csk_p c_sb vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Ncskp2 c_s clk4_loc csk_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Ncskn2 c_s clk4b_loc csk_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Ncskn1 csk_n c_sb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper

Nemip1 emi_p b_sb vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nemip2 e_mb clk4_loc emi_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nemin2 e_mb clk4b_loc emi_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nemin1 emi_n b_sb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nemvp e_m e_mb vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Nemvn e_m e_mb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Nemkp1 emk_p e_m vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nemkp2 e_mb clk4b_loc emk_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nemkn2 e_mb clk4_loc emk_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nemkn1 emk_n e_m vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nesip1 esi_p e_mb vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nesip2 e_s clk4b_loc esi_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nesin2 e_s clk4_loc esi_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nesin1 esi_n e_mb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nesvp e_sb e_s vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Nesvn e_sb e_s vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Neskp1 esk_p e_sb vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Neskp2 e_s clk4_loc esk_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Neskn2 e_s clk4b_loc esk_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Neskn1 esk_n e_sb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper

Nfmip1 fmi_p e_s vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nfmip2 f_mb clk4_loc fmi_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nfmin2 f_mb clk4b_loc fmi_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nfmin1 fmi_n e_s vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nfmvp f_m f_mb vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Nfmvn f_m f_mb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Nfmkp1 fmk_p f_m vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nfmkp2 f_mb clk4b_loc fmk_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nfmkn2 f_mb clk4_loc fmk_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nfmkn1 fmk_n f_m vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nfsip1 fsi_p f_mb vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nfsip2 f_s clk4b_loc fsi_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nfsin2 f_s clk4_loc fsi_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nfsin1 fsi_n f_mb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 4 GHz
Nfsvp f_sb f_s vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Nfsvn f_sb f_s vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Nfskp1 fsk_p f_sb vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nfskp2 f_s clk4_loc fsk_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nfskn2 f_s clk4b_loc fsk_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nfskn1 fsk_n f_sb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper

* delay clk2 so that the word register samples clear of both phases
Nc1p clk2_1 clk2 vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; delay stage
Nc1n clk2_1 clk2 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; delay stage
Nc2p clk2_2 clk2_1 vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; delay stage
Nc2n clk2_2 clk2_1 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; delay stage
Nc3p clk2_3 clk2_2 vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; delay stage
Nc3n clk2_3 clk2_2 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; delay stage
Nc4p clk2_4 clk2_3 vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; delay stage
Nc4n clk2_4 clk2_3 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; delay stage
Nc5p clk2_5 clk2_4 vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; delay stage
Nc5n clk2_5 clk2_4 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; delay stage
Nc6p clk2_6 clk2_5 vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; delay stage
Nc6n clk2_6 clk2_5 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; delay stage
Nc7p clk2_7 clk2_6 vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; delay stage
Nc7n clk2_7 clk2_6 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; delay stage
Nc8p clk2_8 clk2_7 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} ; 8 clock gates of the word register
Nc8n clk2_8 clk2_7 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} ; 8 clock gates of the word register
Nc9p clk2_9 clk2_8 vdd vdd pmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} ; 8 clock gates of the word register
Nc9n clk2_9 clk2_8 vss vss nmos_lvt nfin=2 asej={2*fp*sdl} adej={2*fp*sdl} psej={2*(2*fp+sdl)} pdej={2*(2*fp+sdl)} ; 8 clock gates of the word register

* launch the word on the falling edge of clk2
Nw0mip1 w0mi_p f_s vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw0mip2 w0_mb clk2_9 w0mi_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw0min2 w0_mb clk2_8 w0mi_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw0min1 w0mi_n f_s vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw0mvp w0_m w0_mb vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Nw0mvn w0_m w0_mb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Nw0mkp1 w0mk_p w0_m vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw0mkp2 w0_mb clk2_8 w0mk_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw0mkn2 w0_mb clk2_9 w0mk_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw0mkn1 w0mk_n w0_m vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw0sip1 w0si_p w0_mb vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw0sip2 w0_s clk2_8 w0si_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw0sin2 w0_s clk2_9 w0si_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw0sin1 w0si_n w0_mb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw0svp q0 w0_s vdd vdd pmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} ; 40 um output wire and logic input
Nw0svn q0 w0_s vss vss nmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} ; 40 um output wire and logic input
Nw0skp1 w0sk_p q0 vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw0skp2 w0_s clk2_9 w0sk_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw0skn2 w0_s clk2_8 w0sk_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw0skn1 w0sk_n q0 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper

Nw1mip1 w1mi_p c_s vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw1mip2 w1_mb clk2_9 w1mi_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw1min2 w1_mb clk2_8 w1mi_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw1min1 w1mi_n c_s vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw1mvp w1_m w1_mb vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Nw1mvn w1_m w1_mb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Nw1mkp1 w1mk_p w1_m vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw1mkp2 w1_mb clk2_8 w1mk_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw1mkn2 w1_mb clk2_9 w1mk_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw1mkn1 w1mk_n w1_m vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw1sip1 w1si_p w1_mb vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw1sip2 w1_s clk2_8 w1si_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw1sin2 w1_s clk2_9 w1si_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw1sin1 w1si_n w1_mb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw1svp q1 w1_s vdd vdd pmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} ; 40 um output wire and logic input
Nw1svn q1 w1_s vss vss nmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} ; 40 um output wire and logic input
Nw1skp1 w1sk_p q1 vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw1skp2 w1_s clk2_9 w1sk_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw1skn2 w1_s clk2_8 w1sk_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw1skn1 w1sk_n q1 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper

Nw2mip1 w2mi_p e_s vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw2mip2 w2_mb clk2_9 w2mi_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw2min2 w2_mb clk2_8 w2mi_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw2min1 w2mi_n e_s vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw2mvp w2_m w2_mb vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Nw2mvn w2_m w2_mb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Nw2mkp1 w2mk_p w2_m vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw2mkp2 w2_mb clk2_8 w2mk_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw2mkn2 w2_mb clk2_9 w2mk_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw2mkn1 w2mk_n w2_m vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw2sip1 w2si_p w2_mb vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw2sip2 w2_s clk2_8 w2si_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw2sin2 w2_s clk2_9 w2si_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw2sin1 w2si_n w2_mb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw2svp q2 w2_s vdd vdd pmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} ; 40 um output wire and logic input
Nw2svn q2 w2_s vss vss nmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} ; 40 um output wire and logic input
Nw2skp1 w2sk_p q2 vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw2skp2 w2_s clk2_9 w2sk_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw2skn2 w2_s clk2_8 w2sk_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw2skn1 w2sk_n q2 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper

Nw3mip1 w3mi_p a_sb vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw3mip2 w3_mb clk2_9 w3mi_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw3min2 w3_mb clk2_8 w3mi_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw3min1 w3mi_n a_sb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw3mvp w3_m w3_mb vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Nw3mvn w3_m w3_mb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; keeper loop only
Nw3mkp1 w3mk_p w3_m vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw3mkp2 w3_mb clk2_8 w3mk_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw3mkn2 w3_mb clk2_9 w3mk_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw3mkn1 w3mk_n w3_m vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw3sip1 w3si_p w3_mb vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw3sip2 w3_s clk2_8 w3si_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw3sin2 w3_s clk2_9 w3si_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw3sin1 w3si_n w3_mb vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum, 2 GHz
Nw3svp q3 w3_s vdd vdd pmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} ; 40 um output wire and logic input
Nw3svn q3 w3_s vss vss nmos_lvt nfin=3 asej={3*fp*sdl} adej={3*fp*sdl} psej={2*(3*fp+sdl)} pdej={2*(3*fp+sdl)} ; 40 um output wire and logic input
Nw3skp1 w3sk_p q3 vdd vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw3skp2 w3_s clk2_9 w3sk_p vdd pmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw3skn2 w3_s clk2_8 w3sk_n vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper
Nw3skn1 w3sk_n q3 vss vss nmos_lvt nfin=1 asej={1*fp*sdl} adej={1*fp*sdl} psej={2*(1*fp+sdl)} pdej={2*(1*fp+sdl)} ; minimum keeper

* load every local net
Cw_clk4_inv clk4_inv vss {0.15f*cfac*wire}
Cw_clk4_loc clk4_loc vss {0.2f*8*cfac*wire} ; 8 um, across five flops
Cw_clk4b_inv clk4b_inv vss {0.15f*cfac*wire}
Cw_clk4b_loc clk4b_loc vss {0.2f*8*cfac*wire} ; 8 um, across five flops
Cw_a_mb a_mb vss {0.15f*cfac*wire}
Cw_a_m a_m vss {0.15f*cfac*wire}
Cw_a_s a_s vss {0.15f*cfac*wire}
Cw_a_sb a_sb vss {0.15f*cfac*wire}
Cw_ami_p ami_p vss {0.15f*cfac*wire}
Cw_ami_n ami_n vss {0.15f*cfac*wire}
Cw_amk_p amk_p vss {0.15f*cfac*wire}
Cw_amk_n amk_n vss {0.15f*cfac*wire}
Cw_asi_p asi_p vss {0.15f*cfac*wire}
Cw_asi_n asi_n vss {0.15f*cfac*wire}
Cw_ask_p ask_p vss {0.15f*cfac*wire}
Cw_ask_n ask_n vss {0.15f*cfac*wire}
Cw_b_mb b_mb vss {0.15f*cfac*wire}
Cw_b_m b_m vss {0.15f*cfac*wire}
Cw_b_s b_s vss {0.15f*cfac*wire}
Cw_b_sb b_sb vss {0.15f*cfac*wire}
Cw_bmi_p bmi_p vss {0.15f*cfac*wire}
Cw_bmi_n bmi_n vss {0.15f*cfac*wire}
Cw_bmk_p bmk_p vss {0.15f*cfac*wire}
Cw_bmk_n bmk_n vss {0.15f*cfac*wire}
Cw_bsi_p bsi_p vss {0.15f*cfac*wire}
Cw_bsi_n bsi_n vss {0.15f*cfac*wire}
Cw_bsk_p bsk_p vss {0.15f*cfac*wire}
Cw_bsk_n bsk_n vss {0.15f*cfac*wire}
Cw_c_mb c_mb vss {0.15f*cfac*wire}
Cw_c_m c_m vss {0.15f*cfac*wire}
Cw_c_s c_s vss {0.15f*cfac*wire}
Cw_c_sb c_sb vss {0.15f*cfac*wire}
Cw_cmi_p cmi_p vss {0.15f*cfac*wire}
Cw_cmi_n cmi_n vss {0.15f*cfac*wire}
Cw_cmk_p cmk_p vss {0.15f*cfac*wire}
Cw_cmk_n cmk_n vss {0.15f*cfac*wire}
Cw_csi_p csi_p vss {0.15f*cfac*wire}
Cw_csi_n csi_n vss {0.15f*cfac*wire}
Cw_csk_p csk_p vss {0.15f*cfac*wire}
Cw_csk_n csk_n vss {0.15f*cfac*wire}
Cw_e_mb e_mb vss {0.15f*cfac*wire}
Cw_e_m e_m vss {0.15f*cfac*wire}
Cw_e_s e_s vss {0.15f*cfac*wire}
Cw_e_sb e_sb vss {0.15f*cfac*wire}
Cw_emi_p emi_p vss {0.15f*cfac*wire}
Cw_emi_n emi_n vss {0.15f*cfac*wire}
Cw_emk_p emk_p vss {0.15f*cfac*wire}
Cw_emk_n emk_n vss {0.15f*cfac*wire}
Cw_esi_p esi_p vss {0.15f*cfac*wire}
Cw_esi_n esi_n vss {0.15f*cfac*wire}
Cw_esk_p esk_p vss {0.15f*cfac*wire}
Cw_esk_n esk_n vss {0.15f*cfac*wire}
Cw_f_mb f_mb vss {0.15f*cfac*wire}
Cw_f_m f_m vss {0.15f*cfac*wire}
Cw_f_s f_s vss {0.15f*cfac*wire}
Cw_f_sb f_sb vss {0.15f*cfac*wire}
Cw_fmi_p fmi_p vss {0.15f*cfac*wire}
Cw_fmi_n fmi_n vss {0.15f*cfac*wire}
Cw_fmk_p fmk_p vss {0.15f*cfac*wire}
Cw_fmk_n fmk_n vss {0.15f*cfac*wire}
Cw_fsi_p fsi_p vss {0.15f*cfac*wire}
Cw_fsi_n fsi_n vss {0.15f*cfac*wire}
Cw_fsk_p fsk_p vss {0.15f*cfac*wire}
Cw_fsk_n fsk_n vss {0.15f*cfac*wire}
Cw_clk2_1 clk2_1 vss {0.15f*cfac*wire}
Cw_clk2_2 clk2_2 vss {0.15f*cfac*wire}
Cw_clk2_3 clk2_3 vss {0.15f*cfac*wire}
Cw_clk2_4 clk2_4 vss {0.15f*cfac*wire}
Cw_clk2_5 clk2_5 vss {0.15f*cfac*wire}
Cw_clk2_6 clk2_6 vss {0.15f*cfac*wire}
Cw_clk2_7 clk2_7 vss {0.15f*cfac*wire}
Cw_clk2_8 clk2_8 vss {0.2f*6*cfac*wire} ; 6 um, across four flops
Cw_clk2_9 clk2_9 vss {0.2f*6*cfac*wire} ; 6 um, across four flops
Cw_w0_mb w0_mb vss {0.15f*cfac*wire}
Cw_w0_m w0_m vss {0.15f*cfac*wire}
Cw_w0_s w0_s vss {0.15f*cfac*wire}
Cw_w0mi_p w0mi_p vss {0.15f*cfac*wire}
Cw_w0mi_n w0mi_n vss {0.15f*cfac*wire}
Cw_w0mk_p w0mk_p vss {0.15f*cfac*wire}
Cw_w0mk_n w0mk_n vss {0.15f*cfac*wire}
Cw_w0si_p w0si_p vss {0.15f*cfac*wire}
Cw_w0si_n w0si_n vss {0.15f*cfac*wire}
Cw_w0sk_p w0sk_p vss {0.15f*cfac*wire}
Cw_w0sk_n w0sk_n vss {0.15f*cfac*wire}
Cw_w1_mb w1_mb vss {0.15f*cfac*wire}
Cw_w1_m w1_m vss {0.15f*cfac*wire}
Cw_w1_s w1_s vss {0.15f*cfac*wire}
Cw_w1mi_p w1mi_p vss {0.15f*cfac*wire}
Cw_w1mi_n w1mi_n vss {0.15f*cfac*wire}
Cw_w1mk_p w1mk_p vss {0.15f*cfac*wire}
Cw_w1mk_n w1mk_n vss {0.15f*cfac*wire}
Cw_w1si_p w1si_p vss {0.15f*cfac*wire}
Cw_w1si_n w1si_n vss {0.15f*cfac*wire}
Cw_w1sk_p w1sk_p vss {0.15f*cfac*wire}
Cw_w1sk_n w1sk_n vss {0.15f*cfac*wire}
Cw_w2_mb w2_mb vss {0.15f*cfac*wire}
Cw_w2_m w2_m vss {0.15f*cfac*wire}
Cw_w2_s w2_s vss {0.15f*cfac*wire}
Cw_w2mi_p w2mi_p vss {0.15f*cfac*wire}
Cw_w2mi_n w2mi_n vss {0.15f*cfac*wire}
Cw_w2mk_p w2mk_p vss {0.15f*cfac*wire}
Cw_w2mk_n w2mk_n vss {0.15f*cfac*wire}
Cw_w2si_p w2si_p vss {0.15f*cfac*wire}
Cw_w2si_n w2si_n vss {0.15f*cfac*wire}
Cw_w2sk_p w2sk_p vss {0.15f*cfac*wire}
Cw_w2sk_n w2sk_n vss {0.15f*cfac*wire}
Cw_w3_mb w3_mb vss {0.15f*cfac*wire}
Cw_w3_m w3_m vss {0.15f*cfac*wire}
Cw_w3_s w3_s vss {0.15f*cfac*wire}
Cw_w3mi_p w3mi_p vss {0.15f*cfac*wire}
Cw_w3mi_n w3mi_n vss {0.15f*cfac*wire}
Cw_w3mk_p w3mk_p vss {0.15f*cfac*wire}
Cw_w3mk_n w3mk_n vss {0.15f*cfac*wire}
Cw_w3si_p w3si_p vss {0.15f*cfac*wire}
Cw_w3si_n w3si_n vss {0.15f*cfac*wire}
Cw_w3sk_p w3sk_p vss {0.15f*cfac*wire}
Cw_w3sk_n w3sk_n vss {0.15f*cfac*wire}
.ends demux
