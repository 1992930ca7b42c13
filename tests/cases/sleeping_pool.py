import concurrent.futures
import os
import time

from tocsin.spice import start_worker

pool = concurrent.futures.ProcessPoolExecutor(max_workers=2, initializer=start_worker,
                                              initargs=(os.getpid(),))
jobs = [pool.submit(time.sleep, 600) for _ in range(4)]
print("submitted", flush=True)
time.sleep(600)
