# sampler_pair layout: generator cell names

The first layout script made every device cell with magic::gencell. Its cells are named after the model plus a six-character hash of the parameter values, and that hash folds the values without their keys into 30 bits. Two of our sizes came out with the same name. The second call then drew its transistor into the cell of the first, so every instance of that size held two overlapping devices. Magic's DRC of one sampler reported 770 errors (no bends in transistors, diffusion width, poly spacing), and LVS counted 264 devices where 246 were drawn.

The script now names each device cell by model, width and gate contact (for example sky130_fd_pr__pfet_01v8_w4_t_li, where _li marks a cell whose strips carry no metal) and draws it with the kit's own sky130::*_draw procedure, which is what gencell calls. A cell is reused only for the same key.
