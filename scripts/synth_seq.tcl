yosys -import

set lib $::env(SEQ_LIB)

read_slang rtl/hsls_seq.sv
synth -top hsls_seq -flatten
dfflibmap -liberty $lib
abc -liberty $lib -dont_use *lpflow* -dont_use *clkinv*
opt_clean
yosys rename -enumerate
tee -o build/rtl/hsls_seq.stat stat -liberty $lib
write_json build/rtl/hsls_seq.json.part
