import sys

# signoff sim CONFIG BENCH --corner NAME -j 1 --out FOLDER
bench, corner = sys.argv[3], sys.argv[5]
if bench == "main":
    print(f"{bench} {corner}: ngspice: Timestep too small; see run.log")
    sys.exit(1)
print(f"{bench} {corner}: forward_small=1.7, common_max=-0.3")
