#!/bin/sh
# Lane timing estimate
set -eu
cd "$(dirname "$0")/.."
build=build/logic/timing
mkdir -p "$build"
libraries="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
typical="$libraries/sg13g2_stdcell_typ_1p20V_25C.lib"
slow="$libraries/sg13g2_stdcell_slow_1p08V_125C.lib"
fast="$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib"

# Check the Liberty files
for library in "$typical" "$slow" "$fast"; do
    if [ ! -f "$library" ]; then
        echo "timing: no Liberty file $library"
        exit 1
    fi
done

# Map on the typical cells, as the flow does
# ABC buffers and sizes for a 4 ns clock, register outputs included, so a wide select or
# enable does not show as one register driving hundreds of loads. The cells the kit's
# flow avoids stay out.
printf 'set_driving_cell sg13g2_buf_4\nset_load 6.0\n' > "$build/abc.constr"
echo "timing: yosys read_slang, synth and map to sg13g2_stdcell"
dont_use=""
for cell in sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2; do
    dont_use="$dont_use -dont_use $cell"
done
if ! yosys -q -l "$build/yosys.log" -p "
    read_liberty -lib $typical
    read_slang rtl/*.sv
    hierarchy -top rx_logic
    synth -top rx_logic -flatten
    dfflibmap -liberty $typical $dont_use
    opt_clean
    abc -D 4000 -script rtl/timing.abc -constr $build/abc.constr -liberty $typical $dont_use
    setundef -zero
    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
    splitnets
    opt_clean
    autoname t:sg13g2_df*
    insbuf -buf sg13g2_buf_1 A X
    check -assert
    stat -liberty $typical
    write_verilog -noattr -noexpr -nohex -nodec $build/rx_logic.v
" > /dev/null; then
    echo "timing: yosys failed, see $build/yosys.log"
    exit 1
fi
area=$(awk '/Chip area for module/ {area = $NF} END {print area}' "$build/yosys.log")
if [ -z "$area" ]; then
    echo "timing: no cell area in $build/yosys.log"
    exit 1
fi
echo "cell_area_um2 = $area"

# Time each corner
for corner in slow fast; do
    if [ "$corner" = slow ]; then library="$slow"; else library="$fast"; fi
    echo "timing: sta at $corner, 5 % derate, ideal clocks"
    log="$build/sta_$corner.log"
    if ! TIMING_CORNER=$corner TIMING_LIB="$library" TIMING_NETLIST="$build/rx_logic.v" \
        TIMING_SDC=rtl/timing.sdc sta -no_init -no_splash -exit rtl/timing.tcl > "$log" 2>&1; then
        cat "$log"
        echo "timing: sta failed at $corner, see $log"
        exit 1
    fi
    cat "$log"

    # Check every figure is there and the constraints drew no warning
    for name in setup_slack hold_slack; do
        if ! grep -Eq "^${name}_${corner}_ns = -?[0-9]+\.[0-9]+$" "$log"; then
            echo "timing: no ${name}_${corner}_ns in $log"
            exit 1
        fi
    done
    if grep -q "^Warning" "$log"; then
        echo "timing: sta warned at $corner, see $log"
        exit 1
    fi
done
echo "timing: done"
